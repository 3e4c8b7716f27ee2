include = "signoff/primitives.limits.toml"
name = "latchup_rings"

[library]
cells = ["own_ring_ptap", "own_ring_ntap", "own_ring_filled", "own_ring_open", "own_ring_strip"]
layout = "build/latchup/gds/{cell}.gds"
schematic = "build/latchup/spice/{cell}.spice"
parasitics = "c"
