# the stand-in configuration with the remaining fdota_g10 benches, for the failed-run cases
include = "signoff/fdota_drift.toml"

[[bench]]
name = "noise"
command = "python3 -m guidra.bench.noise benches/noise.sp"
cell = "fdota_g10"

[[bench]]
name = "cmrr"
deck = "benches/cmrr.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "residual"
deck = "benches/residual.sp"
