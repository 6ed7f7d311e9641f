# cfgsmux2 layout
#
# Compound-gate scan multiplexer: Y_N = !(SHIFT ? SDI : LOAD ? D : Q_HOLD).
# Pull-down: (SHIFT . SDI) || (SHIFT_B . (LOAD . D || LOAD_B . Q_HOLD)).
# Pull-up is its dual. Both networks share one Euler path of gates:
#
#   gates   LOAD_B  Q_HOLD  SDI   SHIFT  SHIFT_B  D    LOAD
#   NMOS  n2      n4      Y     n1     VSS      n2   n3     Y
#   PMOS  p1      p2      p1    VDD    p1       Y    p2     Y
#
# Two inverters on their own strip make SHIFT_B and LOAD_B. Run with
#   klayout -b -r macros/cfgsmux2.rb

require_relative "kotile"

cell = Kotile::Cell.new("cfgsmux2", 22)
s = cell.style

# Name the columns
sdi_pin = 0
inverters = { shift_b: 1, shift: 2, rails: 3, load: 4, load_b: 5 }
first, last = 7, 21
gates = { load_b: 8, q_hold: 10, sdi: 12, shift: 14, shift_b: 16, d: 18, load: 20 }

# Keep the edge column's Activ and Metal3 clear of the side
cell.nudge(sdi_pin, 0.02)
cell.nudge(last, -0.02)

cell.frame
cell.bus(pins: %w[SHIFT LOAD])

# Draw the inverter strip
cell.strip(:n, inverters[:shift_b], inverters[:load_b])
cell.strip(:p, inverters[:shift_b], inverters[:load_b])
[inverters[:shift], inverters[:load]].each { |column| cell.gate(column) }
cell.contact(inverters[:rails], :n, to: :rail)
cell.contact(inverters[:rails], :p, to: :rail)
[inverters[:shift_b], inverters[:load_b]].each do |column|
  cell.contact(column, :n)
  cell.contact(column, :p)
  cell.strap(column)
end

# Draw the compound strip
cell.strip(:n, first, last)
cell.strip(:p, first, last)
gates.each_value { |column| cell.gate(column) }
n2, p1, p2 = s.tracks2[:n], s.tracks2[:p1], s.tracks2[:p2]
cell.contact(7, :n, vias: [s.nmos_via])
cell.contact(7, :p, vias: [p1])
cell.contact(9, :p, vias: [p2])
cell.contact(11, :n, vias: [s.nmos_via])
cell.contact(11, :p, vias: [p1])
cell.contact(13, :p, to: :rail)
cell.contact(15, :n, to: :rail)
cell.contact(15, :p, vias: [p1])
cell.contact(17, :n, vias: [s.nmos_via])
cell.contact(17, :p, vias: [s.pmos_via])
cell.contact(19, :p, vias: [p2])
cell.contact(last, :n)
cell.contact(last, :p)
cell.strap(last)

# Drop the bus to the select gates
cell.bus_drop("SHIFT", inverters[:shift])
cell.bus_drop("SHIFT", gates[:shift])
cell.bus_drop("LOAD", inverters[:load])
cell.bus_drop("LOAD", gates[:load])

# Route the local nets
x = ->(column) { cell.x(column) }
pad = s.pad_y
cell.net3(1.68, [[x[sdi_pin], pad], [x[gates[:sdi]], pad]])
cell.net3(2.52, [[x[inverters[:shift_b]], 2.52], [x[gates[:shift_b]], pad]])
cell.net3(2.10, [[x[inverters[:load_b]], 2.10], [x[gates[:load_b]], pad]])
cell.net3(1.26, [[x[7], s.nmos_via], [x[17], s.nmos_via]])
cell.net3(2.10, [[x[11], s.nmos_via], [x[17], s.pmos_via], [x[last], 2.10]])
cell.net2(:p1, [x[7], x[11], x[15]])
cell.net2(:p2, [x[9], x[19]])

# Place the pins
cell.chain_pin("SDI", :left, x[sdi_pin] + 0.145)
cell.chain_pin("Y_N", :right, x[last] - 0.105)
cell.pad_pin("D", gates[:d])
cell.pad_pin("Q_HOLD", gates[:q_hold])

cell.write
