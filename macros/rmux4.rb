# rmux4 layout
#
# 4:1 routing multiplexer, X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0).
# Four tri-state inverters of two fingers drive l (A0, A1) and h (A2, A3),
# two transmission gates pass one of them to m, and an inverter of two
# fingers restores X. Each finger runs rail, enable, data, output, so the
# data gates flank the output and join by a poly bar; the enable gates are
# split, NMOS and PMOS parts taking opposite selects:
#
#   S0 low   NMOS s0b, PMOS S0     A0 to l, A2 to h
#   S0 high  NMOS S0,  PMOS s0b    A1 to l, A3 to h
#
# Local nets run on Metal3 tracks; the first and last columns stay empty so
# that any neighbour's edge metal keeps its spacing.
# Run with: klayout -b -r macros/rmux4.rb

require_relative "kotile"

cell = Kotile::Cell.new("rmux4", 53, nmos_width: 0.64, pmos_width: 1.0)
x = ->(column) { cell.x(column) }
pad = cell.style.pad_y
_, select_low, enable_low, local, select_high, enable_high, output_high, = cell.tracks
output_low = cell.tracks.first

cell.frame

# Draw the strips: S0 inverter, tri-states, transmission gates, S1 and output inverters
[[1, 3], [5, 37], [39, 43], [45, 51]].each do |first, last|
  cell.strip(:n, first, last)
  cell.strip(:p, first, last)
end

# Draw the S0 inverter
cell.contact(1, :n)
cell.contact(1, :p)
cell.strap(1)
cell.gate(2)
cell.contact(3, :n, to: :rail)
cell.contact(3, :p, to: :rail)

# Draw the tri-states: rail, enable, gap, data, output, data, gap, enable
[[5, "A0"], [13, "A2"], [21, "A1"], [29, "A3"]].each do |first, _|
  [first, first + 8].each do |rail|
    cell.contact(rail, :n, to: :rail)
    cell.contact(rail, :p, to: :rail)
  end
  cell.split_gate(first + 1)
  cell.gate(first + 3)
  cell.contact(first + 4, :n)
  cell.contact(first + 4, :p)
  cell.strap(first + 4)
  cell.gate(first + 5)
  cell.split_gate(first + 7)
  cell.poly_bar(first + 3, first + 5)
end

# Draw the transmission gates: l, gate, m, gate, h
[39, 41, 43].each do |column|
  cell.contact(column, :n)
  cell.contact(column, :p)
  cell.strap(column)
end
cell.split_gate(40)
cell.split_gate(42)

# Draw the S1 inverter and the output inverter
cell.contact(45, :n)
cell.contact(45, :p)
cell.strap(45)
cell.gate(46)
[47, 51].each do |rail|
  cell.contact(rail, :n, to: :rail)
  cell.contact(rail, :p, to: :rail)
end
cell.gate(48)
cell.contact(49, :n)
cell.contact(49, :p)
cell.strap(49)
cell.gate(50)
cell.poly_bar(48, 50)

# Route s0b: low under the S0-low enables, high over the S0-high ones
cell.track_drop(x[1], enable_low, enable_low)
cell.track_jump(21, enable_low, enable_high)
cell.track_wire(enable_low, x[1], x[21])
cell.track_wire(enable_high, x[21], x[36])

# Route S0: high over the S0-low enables, low under the S0-high ones
select_pin_0 = cell.track_drop(x[2], pad, select_high).first
[6, 12, 14, 20].each { |column| cell.split_drop(column, enable_low, select_high) }
[22, 28, 30, 36].each { |column| cell.split_drop(column, select_low, enable_high) }
cell.track_jump(19, select_low, select_high)
cell.track_wire(select_high, x[2], x[20])
cell.track_wire(select_low, x[19], x[36])

# Route l, h and m
[9, 25, 39].each { |column| cell.track_drop(x[column], local, local) }
cell.track_wire(local, x[9], x[39])
[17, 33, 43].each { |column| cell.track_drop(x[column], output_high, output_high) }
cell.track_wire(output_high, x[17], x[43])
cell.track_drop(x[41], cell.style.nmos_via - 0.1, output_low)
cell.track_drop(x[48], pad, output_low)
cell.track_wire(output_low, x[41], x[48])

# Route s1b and S1 to the transmission gates
cell.track_drop(x[45], enable_low, enable_low)
cell.track_drop(x[45], enable_high, enable_high)
cell.track_wire(enable_low, x[40], x[45])
cell.track_wire(enable_high, x[42], x[45])
select_pin_1 = cell.track_drop(x[46], pad, [select_low, select_high])
cell.split_drop(40, enable_low, select_high)
cell.split_drop(42, select_low, enable_high)
cell.track_wire(select_high, x[40], x[46])
cell.track_wire(select_low, x[42], x[46])

# Place the pins; a select pin's drop is part of it, since a router cannot
# land a via on the Metal1 under it
{ "A0" => 8, "A2" => 16, "A1" => 24, "A3" => 32 }.each { |name, column| cell.pad_pin(name, column) }
cell.pad_pin("S0", 2)
cell.pin("S0", "Metal2", x[2] - 0.1, select_pin_0[0], x[2] + 0.1, select_pin_0[1])
cell.pad_pin("S1", 46)
cell.pin("S1", "Metal2", x[46] - 0.1, select_pin_1.map(&:first).min, x[46] + 0.1, select_pin_1.map(&:last).max)
strap_low = cell.style.nmos_contacts.first - Kotile::Style::CONTACT / 2 - Kotile::Style::VIA_END
strap_high = cell.style.pmos_contacts.last + Kotile::Style::CONTACT / 2 + Kotile::Style::VIA_END
cell.pin("X", "Metal1", x[49] - Kotile::Style::STUB_WIDTH / 2, strap_low, x[49] + Kotile::Style::STUB_WIDTH / 2, strap_high)

cell.write
