include = "signoff/primitives.limits.toml"
name = "latchup"

[library]
cells = [
    "own_pair_tall", "own_pair_wide", "own_pair_edge", "own_pair_fenced", "own_pair_narrow", "own_pair_p",
    "own_row_tall", "own_row_mixed", "own_mirror_tall", "own_mirror_wide", "own_res_short", "own_res_narrow",
]
layout = "build/latchup/gds/{cell}.gds"
schematic = "build/latchup/spice/{cell}.spice"
parasitics = "c"
