# Rail via stack QA deck
#
# A via stack from Metal4 down to either rail may land anywhere along a
# Kotile cell: the platform's power grid drops one wherever its stripes cross
# a row, and the tiler drops one under each Metal4 power stripe. Its landings
# on Metal2 to Metal4 fill a band on the rail, so this deck flags any shape on
# those layers that comes closer to either rail's band than their space rule.
# The band and the space come from the template (rail_stack), measured from
# the kit's rules. Run with:
#   klayout -b -r macros/qa/rail_stack.drc -rd input=build/gds/CELL.gds -rd template=build/template.json

require "json"

# Stop with a non-zero exit when an input cannot be read
input = $input or raise "rail_stack: give -rd input=GDS"
template_path = $template or raise "rail_stack: give -rd template=JSON"
raise "rail_stack: #{input} is missing" unless File.exist?(input)
raise "rail_stack: #{template_path} is missing" unless File.exist?(template_path)
template = JSON.parse(File.read(template_path))
stack = template["rail_stack"] or raise "rail_stack: #{template_path} has no rail_stack; run make template"
clear = stack.fetch("clear")
height = template.fetch("site").fetch("height")
raise "rail_stack: the template's clearance #{clear} is no positive number" unless clear.is_a?(Numeric) && clear > 0

layout = RBA::Layout.new
begin
  layout.read(input)
rescue StandardError => error
  raise "rail_stack: cannot read #{input}: #{error.message}"
end
top = layout.top_cell or raise "rail_stack: #{input} has no top cell"
name = top.name
dbu = layout.dbu
units = ->(um) { (um / dbu).round }

# Read a layer by template name
layer = lambda do |key|
  number, datatype = template.fetch("layers").fetch(key) { raise "rail_stack: the template has no layer #{key}" }
  layout.find_layer(number, datatype)
end

boundary_layer = layer.call("prBoundary") or raise "rail_stack: #{name} has no prBoundary"
boundary = top.bbox_per_layer(boundary_layer)
raise "rail_stack: #{name} has no prBoundary" if boundary.empty?

# Keep-out bands on both rails, across the cell and a little past its sides
reach = units.call(clear)
far = units.call(height)
bands = {
  "VSS" => RBA::Box.new(boundary.left - reach, boundary.bottom - far, boundary.right + reach, boundary.bottom + reach),
  "VDD" => RBA::Box.new(boundary.left - reach, boundary.top - reach, boundary.right + reach, boundary.top + far),
}

# Flag every landing layer's shape inside a band
violations = []
stack.fetch("layers").each do |metal|
  index = layer.call(metal)
  next unless index
  shapes = RBA::Region.new(top.begin_shapes_rec(index)).merged
  bands.each do |rail, band|
    (shapes & RBA::Region.new(band)).each do |polygon|
      box = polygon.bbox
      violations << format("%s closer than %.3f um to the %s rail's centre, where a via stack needs its space, at x %.3f..%.3f, y %.3f..%.3f",
                           metal, clear, rail, box.left * dbu, box.right * dbu, box.bottom * dbu, box.top * dbu)
    end
  end
end

puts "rail_stack: #{name}: #{violations.size} violations"
violations.each { |text| puts "rail_stack: #{name}: #{text}" }
