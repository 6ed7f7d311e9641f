# Chain track QA deck

require "json"

# Chain pins each cell must have, with the edge they touch
CHAIN_PINS = {
  "cfgsmux2" => { "SDI" => :left, "Y_N" => :right },
  "cfgdff" => { "D_N" => :left, "Q" => :right },
  "cfgbit" => { "SDI" => :left, "Q" => :right },
}.freeze
# Cells that carry the four slice-bus stripes
BUS_CELLS = %w[cfgsmux2 cfgdff cfgbit slice_tap].freeze
CHAIN_NAMES = CHAIN_PINS.values.flat_map(&:keys).uniq.freeze

# Stop with a non-zero exit when an input cannot be read
input = $input or raise "chain_track: give -rd input=GDS"
template_path = $template or raise "chain_track: give -rd template=JSON"
raise "chain_track: #{input} is missing" unless File.exist?(input)
raise "chain_track: #{template_path} is missing" unless File.exist?(template_path)
template = JSON.parse(File.read(template_path))

layout = RBA::Layout.new
begin
  layout.read(input)
rescue StandardError => error
  raise "chain_track: cannot read #{input}: #{error.message}"
end
top = layout.top_cell or raise "chain_track: #{input} has no top cell"
name = top.name
dbu = layout.dbu
units = ->(um) { (um / dbu).round }

# Read a layer by template name
layer = lambda do |key|
  number, datatype = template.fetch("layers").fetch(key)
  layout.find_layer(number, datatype)
end

boundary_layer = layer.call("prBoundary") or raise "chain_track: #{name} has no prBoundary"
boundary = top.bbox_per_layer(boundary_layer)
raise "chain_track: #{name} has no prBoundary" if boundary.empty?

violations = []
flag = ->(text, box) { violations << [text, box] }

# Pin shapes of one metal that hold a label
pins_of = lambda do |metal|
  text_layer = layer.call("#{metal}.text")
  pin_layer = layer.call("#{metal}.pin")
  found = Hash.new { |hash, key| hash[key] = [] }
  next found unless text_layer
  labels = []
  iter = top.begin_shapes_rec(text_layer)
  until iter.at_end?
    if iter.shape.is_text?
      text = iter.shape.text.transformed(iter.trans)
      labels << [text.string, text.trans.disp.x, text.trans.disp.y]
    end
    iter.next
  end
  shapes = pin_layer ? RBA::Region.new(top.begin_shapes_rec(pin_layer)).merged.each.map(&:bbox) : []
  labels.each do |text, x, y|
    holder = shapes.find { |box| box.contains?(RBA::Point.new(x, y)) }
    found[text] << (holder || RBA::Box.new(x, y, x, y))
  end
  found
end

# Check chain pins, exactly in database units, so a pin half a grid step
# off its track or edge is flagged too
chain_y = template.fetch("chain").fetch("y")
chain_width = template.fetch("chain").fetch("width")
chain_low = units.call(chain_y - chain_width / 2)
chain_high = units.call(chain_y + chain_width / 2)
metal1 = pins_of.call("Metal1")
expected = CHAIN_PINS.fetch(name, {})
expected.each_key do |pin|
  flag.call("#{pin}: chain pin missing", boundary) if metal1[pin].empty?
end
metal1.each do |pin, boxes|
  next unless CHAIN_NAMES.include?(pin)
  boxes.each do |box|
    if box.bottom != chain_low || box.top != chain_high
      flag.call(format("%s: off the chain track, y %.4f..%.4f, track %.4f..%.4f", pin,
                       box.bottom * dbu, box.top * dbu, chain_low * dbu, chain_high * dbu), box)
    end
    side = expected[pin]
    touches_left = box.left == boundary.left
    touches_right = box.right == boundary.right
    touches = side == :left ? touches_left : side == :right ? touches_right : (touches_left || touches_right)
    flag.call("#{pin}: does not touch the #{side || 'cell'} edge", box) unless touches
  end
end

# Check bus stripes
bus = template.fetch("bus")
half = bus.fetch("width") / 2.0
tracks = bus.fetch("y").to_h { |signal, y| [signal, [units.call(y - half), units.call(y + half)]] }
metal3_layer = layer.call("Metal3")
metal3 = metal3_layer ? RBA::Region.new(top.begin_shapes_rec(metal3_layer)).merged : RBA::Region.new
full = metal3.each.map(&:bbox).select { |box| box.left <= boundary.left && box.right >= boundary.right }
full.each do |box|
  next if tracks.values.any? { |low, high| box.bottom == low && box.top == high }
  flag.call(format("Metal3 stripe off the bus tracks at y %.4f..%.4f", box.bottom * dbu, box.top * dbu), box)
end
# Require Metal3 over each track's whole band; a stripe's bounding box
# would hide a notch
if BUS_CELLS.include?(name)
  tracks.each do |signal, (low, high)|
    band = RBA::Region.new(RBA::Box.new(boundary.left, low, boundary.right, high))
    next if (band - metal3).is_empty?
    flag.call("#{signal}: bus stripe missing or narrower than the cell", boundary)
  end
end
pins_of.call("Metal3").each do |signal, boxes|
  next unless tracks.key?(signal)
  low, high = tracks[signal]
  boxes.each do |box|
    next if box.bottom == low && box.top == high && box.left <= boundary.left && box.right >= boundary.right
    flag.call(format("%s: bus pin off its track or narrower than the cell, y %.4f..%.4f", signal,
                     box.bottom * dbu, box.top * dbu), box)
  end
end

# Report
if $report
  database = RBA::ReportDatabase.new("chain_track")
  database.top_cell_name = name
  report_cell = database.create_cell(name)
  category = database.create_category("chain_track")
  violations.each do |text, box|
    item = database.create_item(report_cell.rdb_id, category.rdb_id)
    item.add_value(text)
    item.add_value(RBA::DBox.new(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
  end
  database.save($report)
end
puts "chain_track: #{name}: #{violations.size} violations"
violations.each { |text, _| puts "chain_track: #{name}: #{text}" }
