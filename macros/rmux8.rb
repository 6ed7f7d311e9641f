# rmux8 layout
#
# 8:1 routing multiplexer, X = A[S2 S1 S0]. Eight tri-state inverters drive
# l0 to l3 in pairs chosen by S0, transmission gates pass them by S1 to k0
# and k1 and by S2 to m, and an inverter of two fingers restores X. Each
# pair runs rail, enable, data, output, data, enable, rail; the enable gates
# are split, NMOS and PMOS parts taking opposite selects:
#
#   even input   NMOS s0b, PMOS S0
#   odd input    NMOS S0,  PMOS s0b
#
# The S1 inverter sits between the two second-level gate strips, so that S1
# and s1b stay short. Local nets run on Metal3 tracks; the first and last
# columns stay empty so that any neighbour's edge metal keeps its spacing.
# Run with: klayout -b -r macros/rmux8.rb

require_relative "kotile"

cell = Kotile::Cell.new("rmux8", 69, nmos_width: 0.64, pmos_width: 1.0)
x = ->(column) { cell.x(column) }
pad = cell.style.pad_y
outer_low, select_low, enable_low, local, select_high, enable_high, output_high, outer_high = cell.tracks
strap_via_low = cell.style.nmos_via - 0.1
strap_via_high = cell.style.pmos_contacts[1]

cell.frame

# Draw the strips: S0 inverter, tri-states, gates by S1, S1 inverter, gates by S1, gates by S2, S2 and output inverters
[[1, 3], [5, 37], [39, 43], [45, 47], [49, 53], [55, 59], [61, 67]].each do |first, last|
  cell.strip(:n, first, last)
  cell.strip(:p, first, last)
end

# Draw the inverters' output columns and the strap columns of every local net
[1, 45, 61, 9, 17, 25, 33, 39, 41, 43, 49, 51, 53, 55, 57, 59, 65].each do |column|
  cell.contact(column, :n)
  cell.contact(column, :p)
  cell.strap(column)
end

# Draw the rails
[3, 5, 13, 21, 29, 37, 47, 63, 67].each do |column|
  cell.contact(column, :n, to: :rail)
  cell.contact(column, :p, to: :rail)
end

# Draw the gates
[2, 46, 62, 8, 10, 16, 18, 24, 26, 32, 34, 64, 66].each { |column| cell.gate(column) }
[6, 12, 14, 20, 22, 28, 30, 36, 40, 42, 50, 52, 56, 58].each { |column| cell.split_gate(column) }
cell.poly_bar(64, 66)

# Route s0b and S0: even inputs' enables, then odd inputs'
even, odd = [6, 14, 22, 30], [12, 20, 28, 36]
cell.track_drop(x[1], enable_low, enable_low)
cell.track_drop(x[1], enable_high, enable_high)
s0_pin = cell.track_drop(x[2], pad, [select_low, select_high])
even.each { |column| cell.split_drop(column, enable_low, select_high) }
odd.each { |column| cell.split_drop(column, select_low, enable_high) }
cell.track_wire(enable_low, x[1], x[30])
cell.track_wire(enable_high, x[1], x[36])
cell.track_wire(select_low, x[2], x[36])
cell.track_wire(select_high, x[2], x[30])

# Route l0 to l3 to the gates by S1
[[9, 39, local, pad], [17, 43, outer_low, strap_via_low], [25, 49, output_high, output_high], [33, 53, outer_high, strap_via_high]].each do |from, to, track, via|
  [from, to].each { |column| cell.track_drop(x[column], via, track) }
  cell.track_wire(track, x[from], x[to])
end

# Route S1 and s1b to both strips of gates by S1
s1_pin = cell.track_drop(x[46], pad, [select_low, select_high])
cell.track_drop(x[45], enable_low, enable_low)
cell.track_drop(x[45], enable_high, enable_high)
[40, 50].each { |column| cell.split_drop(column, enable_low, select_high) }
[42, 52].each { |column| cell.split_drop(column, select_low, enable_high) }
cell.track_wire(enable_low, x[40], x[50])
cell.track_wire(enable_high, x[42], x[52])
cell.track_wire(select_low, x[42], x[52])
cell.track_wire(select_high, x[40], x[50])

# Route k0, k1 and m
[41, 55].each { |column| cell.track_drop(x[column], pad, local) }
cell.track_wire(local, x[41], x[55])
[51, 59].each { |column| cell.track_drop(x[column], strap_via_low, outer_low) }
cell.track_wire(outer_low, x[51], x[59])
[57, 64].each { |column| cell.track_drop(x[column], pad, local) }
cell.track_wire(local, x[57], x[64])

# Route S2 and s2b to the gates by S2
s2_pin = cell.track_drop(x[62], pad, [select_low, select_high])
cell.track_drop(x[61], enable_low, enable_low)
cell.track_drop(x[61], enable_high, enable_high)
cell.split_drop(56, enable_low, select_high)
cell.split_drop(58, select_low, enable_high)
cell.track_wire(enable_low, x[56], x[61])
cell.track_wire(enable_high, x[58], x[61])
cell.track_wire(select_low, x[58], x[62])
cell.track_wire(select_high, x[56], x[62])

# Place the pins; a select pin's drop is part of it, since a router cannot
# land a via on the Metal1 under it
{ "A0" => 8, "A1" => 10, "A2" => 16, "A3" => 18, "A4" => 24, "A5" => 26, "A6" => 32, "A7" => 34 }.each do |name, column|
  cell.pad_pin(name, column)
end
{ "S0" => [2, s0_pin], "S1" => [46, s1_pin], "S2" => [62, s2_pin] }.each do |name, (column, reach)|
  cell.pad_pin(name, column)
  cell.pin(name, "Metal2", x[column] - 0.1, reach.map(&:first).min, x[column] + 0.1, reach.map(&:last).max)
end
strap_low = cell.style.nmos_contacts.first - Kotile::Style::CONTACT / 2 - Kotile::Style::VIA_END
strap_high = cell.style.pmos_contacts.last + Kotile::Style::CONTACT / 2 + Kotile::Style::VIA_END
cell.pin("X", "Metal1", x[65] - Kotile::Style::STUB_WIDTH / 2, strap_low, x[65] + Kotile::Style::STUB_WIDTH / 2, strap_high)

cell.write
