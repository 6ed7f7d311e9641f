# Template probe for tests
#
# Draws a probe cell once for each case named in KOTILE_PROBE_PATHS, one a
# line: "delete PATH" deletes a value, "garble PATH" sets it to a word, and
# "absent" reads a template file that does not exist. PATH separates keys by
# "/" (layer names hold dots). Prints "CASE stopped: MESSAGE" or "CASE drawn".
# Run by tests/test_drawing.py.

require_relative "../macros/kotile"

base = JSON.parse(File.read(Kotile::TEMPLATE))
File.read(ENV.fetch("KOTILE_PROBE_PATHS")).split("\n").reject(&:empty?).each do |line|
  action, slashed = line.split(" ", 2)
  data = Marshal.load(Marshal.dump(base))
  if slashed
    path = slashed.split("/")
    parent = path[0...-1].inject(data) { |node, key| node.fetch(key) }
    action == "delete" ? parent.delete(path.last) : parent[path.last] = "garbled"
  end
  begin
    template = action == "absent" ? Kotile::Template.new("absent.json") : Kotile::Template.new(data: data)
    cell = Kotile::Cell.new("probe", 4, template: template, nmos_width: 0.64, pmos_width: 1.0)
    cell.frame
    cell.ties
    cell.bus(pins: %w[SHIFT])
    cell.strip(:n, 0, 2)
    cell.strip(:p, 0, 2)
    cell.gate(1)
    cell.contact(0, :n, to: :rail)
    cell.contact(0, :p, to: :rail)
    cell.contact(2, :n)
    cell.contact(2, :p)
    cell.strap(2)
    cell.bus_drop("SHIFT", 1)
    cell.split_gate(3)
    puts "#{line} drawn"
  rescue RuntimeError => error
    puts "#{line} stopped: #{error.message}"
  end
end
