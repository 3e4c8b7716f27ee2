# the AC benches from a folder given by -D benches=FOLDER, so that a test can run copies whose
# first operating point is taken as false and check that the second start gives the same figure
include = ["signoff/fdota.limits.toml", "signoff/fdota.rows.toml"]
name = "fdota"

[vars]
netlists = "build/spice"
benches = "benches"

[library]
cells = ["fdota", "fdota_rnet", "fdota_g10"]
layout = ""
schematic = "$netlists/{cell}.spice"
parasitics = "rc"

[[cell]]
name = "fdota_rnet"
parasitics = "c"

[spice]
options = "gminsteps=0"

[[bench]]
name = "openloop"
deck = "$benches/openloop.sp"

[[bench]]
name = "loopdiff"
deck = "$benches/loop_diff.sp"

[[bench]]
name = "loopcm"
deck = "$benches/loop_cm.sp"

[[bench]]
name = "cmrr"
deck = "$benches/cmrr.sp"

[[bench]]
name = "psrr"
deck = "$benches/psrr.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "powerdown"
deck = "benches/powerdown.sp"

[[bench]]
name = "noise"
command = "python3 -m guidra.bench.noise benches/noise.sp"
cell = "fdota_g10"

[[bench]]
name = "residual"
deck = "benches/residual.sp"
