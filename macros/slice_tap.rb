# slice_tap layout
#
# Tie cell for slices, routing rows and routed blocks: a substrate tie under
# VSS and an NWell tie under VDD, with the chain track and the four slice-bus
# stripes passing through as unlabelled metal. Run with
#   klayout -b -r macros/slice_tap.rb

require_relative "kotile"

cell = Kotile::Cell.new("slice_tap", 2)
style = cell.style

cell.frame
cell.ties
cell.bus

# Pass the chain through
half = style.chain_width / 2
cell.box("Metal1", 0, style.chain_y - half, cell.width, style.chain_y + half)

cell.write
