# cfgdff layout
#
# Raw D-type of six NANDs, rising edge, asynchronous active-low reset and
# inverted data input. In the classic six-NAND flip-flop with D_N on its data
# input, the output latch's second node is Q = !D_N, and RESET_B presets the
# first node, so a reset clears Q:
#
#   n1 = !(n4 . n2 . RESET_B)      n2 = !(n1 . CLK)
#   n3 = !(n2 . CLK . n4)          n4 = !(n3 . D_N . RESET_B)
#   qs = !(n2 . Q . RESET_B)       Q  = !(qs . n3)
#
# Each NAND is one strip: three-input NANDs run VSS|VDD, a, x|OUT, b, y|VDD,
# c, OUT, two-input ones VSS|OUT, a, x|VDD, b, OUT, with the output strap at
# one end; RESET_B is always gate a, outside the Metal2 link that joins the
# PMOS drain to the strap. D_N enters and Q leaves on the chain track; Q also
# leaves at the left edge on the chain-return track for cfgsmux2's Q_HOLD.
# Run with: klayout -b -r macros/cfgdff.rb

require_relative "kotile"

cell = Kotile::Cell.new("cfgdff", 42)
style = cell.style
x = ->(column) { cell.x(column) }
pad = style.pad_y
# Local Metal3 tracks, bottom to top; the second is the chain return
low_track, back_track, middle_track, high_track = style.metal3_tracks
link = style.metal2_tracks[:p2]

# Keep the edge columns' Activ, vias and Metal3 clear of the sides
cell.nudge(0, 0.02)
cell.nudge(41, -0.02)

cell.frame
cell.bus(pins: %w[CLK RESET_B])

# Draw the strips: n4, then n3 and n1 sharing a supply column, n2, qs, Q
[[1, 7], [9, 21], [23, 27], [29, 35], [37, 41]].each do |first, last|
  cell.strip(:n, first, last)
  cell.strip(:p, first, last)
end

# Draw the n4 NAND: RESET_B, n3, D_N
cell.contact(1, :n, to: :rail)
cell.contact(1, :p, to: :rail)
cell.gate(2)
cell.contact(3, :p, vias: [link])
cell.gate(4)
cell.contact(5, :p, to: :rail)
cell.gate(6)
cell.contact(7, :n)
cell.contact(7, :p)
cell.strap(7)

# Draw the n3 NAND, mirrored: n4, CLK, n2
cell.contact(9, :n)
cell.contact(9, :p)
cell.strap(9)
cell.gate(10)
cell.contact(11, :p, to: :rail)
cell.gate(12)
cell.contact(13, :p, vias: [link])
cell.gate(14)
cell.contact(15, :n, to: :rail)
cell.contact(15, :p, to: :rail)

# Draw the n1 NAND: RESET_B, n4, n2
cell.gate(16)
cell.contact(17, :p, vias: [link])
cell.gate(18)
cell.contact(19, :p, to: :rail)
cell.gate(20)
cell.contact(21, :n)
cell.contact(21, :p)
cell.strap(21)

# Draw the n2 NAND: n1, CLK
cell.contact(23, :n, to: :rail)
cell.contact(23, :p, vias: [link])
cell.gate(24)
cell.contact(25, :p, to: :rail)
cell.gate(26)
cell.contact(27, :n)
cell.contact(27, :p)
cell.strap(27)

# Draw the qs NAND: RESET_B, n2, Q
cell.contact(29, :n, to: :rail)
cell.contact(29, :p, to: :rail)
cell.gate(30)
cell.contact(31, :p, vias: [link])
cell.gate(32)
cell.contact(33, :p, to: :rail)
cell.gate(34)
cell.contact(35, :n)
cell.contact(35, :p)
cell.strap(35)

# Draw the Q NAND: qs, n3
cell.contact(37, :n, to: :rail)
cell.contact(37, :p, vias: [link, style.pmos_via])
cell.gate(38)
cell.contact(39, :p, to: :rail)
cell.gate(40)
cell.contact(41, :n)
cell.contact(41, :p)
cell.strap(41)

# Drop the bus to its gates
# Keep RESET_B's Via2 landings clear of the links that start one column right
[2, 16, 30].each { |column| cell.bus_drop("RESET_B", column, shift: -0.025) }
[12, 26].each { |column| cell.bus_drop("CLK", column) }

# Join each output to its PMOS drain
[[3, 7], [13, 9], [17, 21], [23, 27], [31, 35], [37, 41]].each do |drain, strap|
  cell.net2(link, [x[drain], x[strap]])
end

# Route the local nets
cell.net3(low_track, [[x[0], pad], [x[6], pad]])
cell.net3(middle_track, [[x[4], pad], [x[9], middle_track], [x[40], pad]])
cell.net3(high_track, [[x[7], high_track], [x[10], pad], [x[18], pad]])
cell.net3(low_track, [[x[14], pad], [x[20], pad], [x[27], low_track], [x[32], pad]])
cell.net3(high_track, [[x[21], high_track], [x[24], pad]])
cell.net3(low_track, [[x[35], low_track], [x[38], pad]])

# Place the pins
cell.chain_pin("D_N", :left, x[0] + 0.145, drop: [x[0], low_track])
cell.chain_pin("Q", :right, x[41] - 0.105)
cell.edge3("Q", style.return_y, :left, [[x[34], pad], [x[37], style.pmos_via]])

cell.write
