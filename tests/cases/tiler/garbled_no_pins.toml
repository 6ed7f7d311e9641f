# Deliberately broken tiler plan: see tests/test_tiler.py
name = "chain3"
tie = "slice_tap"
[[row]]
cells = ["cfgbit*3"]
