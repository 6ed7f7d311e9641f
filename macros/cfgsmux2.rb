# cfgsmux2 layout
#
# Compound-gate scan multiplexer: Y_N = !(SHIFT ? SDI : LOAD ? D : Q_HOLD).
# Pull-down: SHIFT . SDI || SHIFT_B . (LOAD_B . Q_HOLD || D . LOAD).
# Pull-up is its dual. Both networks share one Euler path of gates:
#
#   gates   LOAD_B  Q_HOLD  SDI   SHIFT  SHIFT_B  D    LOAD
#   NMOS  n2      n4      VSS   n1     Y        n2   n3     VSS
#   PMOS  p1      p2      p1    VDD    p1       Y    p2     Y
#
# Two inverters on their own strip make SHIFT_B and LOAD_B. SDI enters and
# Y_N leaves on the chain track; Q_HOLD is a Metal3 pin at the right edge on
# the chain-return track, where cfgdff's Q meets it in cfgbit.
# Run with: klayout -b -r macros/cfgsmux2.rb

require_relative "kotile"

cell = Kotile::Cell.new("cfgsmux2", 23)
style = cell.style
x = ->(column) { cell.x(column) }
pad = style.pad_y
# Local Metal3 tracks, bottom to top; the second is the chain return
low_track, back_track, middle_track, high_track = style.metal3_tracks
back = style.return_y

# Keep the edge columns' Activ, vias and Metal3 clear of the sides
cell.nudge(0, 0.02)
cell.nudge(22, -0.02)

cell.frame
cell.bus(pins: %w[SHIFT LOAD])

# Draw the strips
cell.strip(:n, 1, 5)
cell.strip(:p, 1, 5)
cell.strip(:n, 7, 21)
cell.strip(:p, 7, 21)

# Draw the select inverters
cell.contact(1, :n)
cell.contact(1, :p)
cell.strap(1)
cell.gate(2)
cell.contact(3, :n, to: :rail)
cell.contact(3, :p, to: :rail)
cell.gate(4)
cell.contact(5, :n)
cell.contact(5, :p)
cell.strap(5)

# Draw the compound gate
cell.contact(7, :n, vias: [style.nmos_via])
cell.contact(7, :p, vias: [2.80])
cell.gate(8)
cell.contact(9, :p, vias: [3.22])
cell.gate(10)
cell.contact(11, :n, to: :rail)
cell.contact(11, :p, vias: [2.80])
cell.gate(12)
cell.contact(13, :p, to: :rail)
cell.gate(14)
cell.contact(15, :n, vias: [style.nmos_via])
cell.contact(15, :p, vias: [2.80])
cell.gate(16)
cell.contact(17, :n, vias: [style.nmos_via])
cell.contact(17, :p, vias: [style.pmos_via])
cell.gate(18)
cell.contact(19, :p, vias: [3.22])
cell.gate(20)
cell.contact(21, :n, to: :rail)
cell.contact(21, :p, vias: [style.pmos_via])

# Drop the bus to the select gates
cell.bus_drop("SHIFT", 2)
cell.bus_drop("LOAD", 4)
cell.bus_drop("SHIFT", 14)
cell.bus_drop("LOAD", 20)

# Route the local nets
cell.net3(middle_track, [[x[0], pad], [x[12], pad]])
cell.net3(high_track, [[x[1], high_track], [x[16], pad]])
cell.net3(back_track, [[x[5], back_track], [x[8], pad]])
cell.net3(middle_track, [[x[15], style.nmos_via], [x[17], style.pmos_via], [x[21], style.pmos_via], [x[22], pad]])
cell.net3(low_track, [[x[7], style.nmos_via], [x[17], style.nmos_via]])
cell.net2(2.80, [x[7], x[11], x[15]])
cell.net2(3.22, [x[9], x[19]])

# Place the pins
cell.chain_pin("SDI", :left, x[0] + 0.145, drop: [x[0], middle_track])
cell.chain_pin("Y_N", :right, x[22] - 0.145, drop: [x[22], middle_track])
cell.edge3("Q_HOLD", back, :right, [[x[10], pad]])
cell.pad_pin("D", 18)

cell.write
