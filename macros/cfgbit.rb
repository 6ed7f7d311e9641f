# cfgbit layout
#
# The configuration bit: cfgsmux2 butted to cfgdff, cfgsmux2 on the left.
# SDI enters on the chain track at the left edge, Y_N meets D_N on the chain
# track at the common edge, and Q leaves on the chain track at the right edge.
# cfgdff also brings Q to its left edge on the chain-return track (Metal3),
# where it meets cfgsmux2's Q_HOLD, so the bit needs no wiring of its own.
# Run with: klayout -b -r macros/cfgbit.rb (after cfgsmux2.rb and cfgdff.rb)

require_relative "kotile"

mux_columns = 23
cell = Kotile::Cell.new("cfgbit", mux_columns + 42)

cell.butt(%w[cfgsmux2 cfgdff])
cell.frame
cell.bus(pins: %w[CLK SHIFT LOAD RESET_B])

# Label the pins on the parts' metal
cell.chain_pin("SDI", :left, cell.x(0) + 0.02 + 0.145, drop: [cell.x(0) + 0.02, cell.style.metal3_tracks[2]])
cell.chain_pin("Q", :right, cell.width - 0.26 - 0.105)
cell.pad_pin("D", 18)

cell.write
