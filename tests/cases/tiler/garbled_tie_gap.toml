# Deliberately broken tiler plan: see tests/test_tiler.py
name = "chain3"
tie = "slice_tap"
tie_gap = "wide"
[[row]]
cells = ["cfgbit*3"]
[pins]
chain_in = "SDI"
bit = {D = "D{index}", Q = "Q{index}"}
bus = ["CLK", "SHIFT", "LOAD", "RESET_B"]
