# Guidra

Guidra is a Python library of SKY130 analog layout primitives and the fully differential amplifier `fdota` built from them. The amplifier is closed at a gain of 10 as the differential instrumentation stage of a current-sensor readout that is powered in short bursts, as described in CMOS Microsystem for AC Current Measurement with Galvanic Isolation, section IV.

Every cell is generated from typed Python parameters into three views: a GDS layout (`build/gds/CELL.gds`), a SPICE subcircuit written by Hdl21 (`build/spice/CELL.spice`) and a pin list (`build/pins/CELL.json`). Device bodies come from Magic's kit generators; placement, dummies, guard rings, wiring, vias and labels are drawn with `klayout.db`. The pin lists and schematic netlists are committed under `views/` and must equal the rebuilt ones.

## Setting up

A fresh machine needs two commands, run from the repository's root:

| command | what it does |
|---|---|
| `make` | makes the venv `.venv` with the pinned dependencies and builds every layout and netlist from source |
| `make test` | runs pytest (with the hand budget held against `signoff sim` on the schematic), the layout check on every built cell, the resistor-size check, the routing-symmetry checks of `fdota`, `fdota_g10` and the primitives with matched ports, the antenna checks of `fdota` and `fdota_g10`, and the input-coupling check of `fdota` |

`make drift` is run outside CI. It simulates the rows that hang on resistor values at every hot and cold corner with the `res_xhigh_po` bodies scaled for the corner's temperature, because ngspice leaves out their drift, and writes `doc/drift_table.rst` (`doc/fdota.rst`, Resistor drift).

The tools below must be on the PATH. They are not installed by the project.

| tool | used for |
|---|---|
| `magic` with the sky130A kit under `PDK_ROOT` | device bodies and the antenna check |
| `signoff` | DRC, LVS, extraction, the specification table, rebuilt views and faults |
| `ngspice`, `netgen`, `klayout` | called by `signoff` |

| setting | value |
|---|---|
| Python | 3.11 or 3.12 (`requires-python` in `pyproject.toml`), and CI runs 3.11. The pinned numpy 2.4.6 needs 3.11 or later, and Hdl21 7.0.0 stops before 3.13. The venv is made with `python3`, or with another interpreter through `make PYTHON=python3.12`. |
| `PDK_ROOT` | folder that holds the kit `sky130A` (with `libs.tech/magic`), `/opt/pdk` when unset |

## Sign-off

`signoff` is the project's sign-off. Only a run that ends in `SIGNOFF PASS` is signed off. `make signoff` runs the three configurations at once.

| configuration | cells |
|---|---|
| `signoff/primitives.toml` | every primitive instance |
| `signoff/ranges.toml` | the range cells of `guidra/ranges.py`, at the edges of every primitive's parameters (DRC, LVS and extraction only) |
| `signoff/fdota.toml` | `fdota`, `fdota_rnet`, `fdota_g10` |

Every item not yet met and every part not yet built stands in `signoff/pending` with its reason. `.ci/run` installs what it uses, builds, tests, builds the own-instance example below, runs the three configurations and prints the pending list and the time of each phase.

`.ci/run` took 2,606 s on a fresh clone of commit 5dbdc61 with an empty HOME and two cores (`taskset -c 0,1`), against the 60 minutes that CI may take. That run has the cells restacked for matched neighbours, the n-well bands in every gap and the symmetry check on every primitive with matched ports. The run on commit 54a00a3, before them, took 3,256 s, and the one on commit 1097ac7 2,984 s. Other work ran on the machine's other cores during the runs on 54a00a3 and 5dbdc61, so part of the spread between them is that load. Dropping the supply pieces over 1 Mohm did not shorten a loop run (`doc/fdota.rst`, Supply pieces), and the design review's F4 stands as a `tool:` row. The run on commit f3bc392, with the first floorplan, took 2,775 s, and the one before it, on commit a8c580e, 3,550 s. Before `fdota_g10` was laid out (commit 5025fba) the run took 1,366 s.

| phase | 1097ac7 (s) | 54a00a3 (s) | 5dbdc61 (s) |
|---|---|---|---|
| install | 3 | 2 | 3 |
| build | 53 | 51 | 55 |
| test (pytest, layout check, resistor sizes, routing symmetry, input coupling, antenna) | 567 | 586 | 614 |
| signoff (the configurations at once) | 2,361 | 2,617 | 1,934 |
| total | 2,984 | 3,256 | 2,606 |

The last line of a run is its verdict.

| verdict | meaning |
|---|---|
| `SIGNOFF PASS` | every check passed, or had nothing to judge and says why; the only verdict that is signed off |
| `SIGNOFF OPEN` | everything that failed is listed in `signoff/pending`; exit status 0 |
| `SIGNOFF PARTIAL` | `--only` or `--early` left checks out; exit status 0 |
| `SIGNOFF FAIL` | a check failed that is not pending; exit status 1 |
| `SIGNOFF ERROR` | the configuration could not be read; exit status 2 |

A check that cannot run, for example because a file is missing or a tool crashed or timed out, counts as failed. Each run empties `build/signoff/NAME/` first and leaves its `report.json` there, with the logs and command lines of every tool.

`signoff` takes the kit from the `kit` key of the configuration, which is `sky130` in `signoff/primitives.limits.toml` and `signoff/fdota.limits.toml`, and reads it from `$PDK_ROOT/sky130A`. The model header of every simulation it runs includes the kit's files from there (`libs.tech/combined`), so `PDK_ROOT` must be set in its environment, as it is on the project's machines. The generators read `PDK_ROOT` too and fall back to `/opt/pdk` when it is unset. A kit installed elsewhere is given by exporting `PDK_ROOT` before both `make` and `signoff`.

One bench of the amplifier is run at one corner with `signoff sim`, which prints every figure the bench prints:

```sh
signoff sim signoff/fdota.toml supply --corner tt --schematic
```

The benches are the `[[bench]]` entries of `signoff/fdota.toml`, and the corners are in `signoff/fdota.limits.toml`. `--schematic` simulates the schematic netlists; without it the cells (`fdota`, `fdota_rnet`, `fdota_g10`) are simulated from their extracted netlists. The command also takes `--samples` for mismatch samples and `--at` for other values of a parameter (`--at vdd=1.62,1.98`). A run leaves `spec/table.md`, `spec/values.csv` and each run's deck and log. ngspice may also write its model-check log `bsim4v5.out`. Both `spec/` and `bsim4v5.out` are ignored by git.

## Instances

`.venv/bin/python -m guidra list` prints every instance below on one line, with its primitive and each parameter that differs from its default. `.venv/bin/python -m guidra build --out build` builds them all with the amplifier's schematics, and `.venv/bin/python -m guidra build --out DIR NAME...` builds only those named.

| cell | primitive | device | size | ring |
|---|---|---|---|---|
| pair_nlvt_in | diff_pair | nfet_01v8_lvt | 4 fingers of 8/2 a side, 2 ABBA rows | ptap |
| pair_n_small | diff_pair | nfet_01v8 | 2 fingers of 1/0.5 a side, 1 row | ptap |
| pair_plvt | diff_pair | pfet_01v8_lvt | 2 fingers of 5/2 a side, 1 row | ntap in n-well |
| pair_nlvt_cm | diff_pair | nfet_01v8_lvt | 2 fingers of 8/2 a side, a source for each side | ptap |
| pair_plvt_cs | diff_pair | pfet_01v8_lvt | 2 fingers of 8/1 a side | ntap in n-well |
| mirror_n_tail | cascode_mirror | nfet_01v8 | 1 uA reference, outputs 4, 1, 1, 1, 1, 8, 8, 2 uA, in two rows | ptap |
| mirror_p_load | cascode_mirror | pfet_01v8_lvt | 1 uA reference, five outputs of 1 uA | ntap in n-well |
| mirror_p_cmfb | cascode_mirror | pfet_01v8_lvt | 2 uA reference, outputs 1, 1 uA, a 2 uA diode branch on its own port | ntap in n-well |
| mirror_n_1to1 | cascode_mirror | nfet_01v8 | 1:1 | ptap |
| mirror_p_1to1 | cascode_mirror | pfet_01v8_lvt | 1:1 | ntap in n-well |
| fdota_rnet | res_ratio_array | res_xhigh_po_2p85 | 14 units, R1 = 2 in parallel, R2 = 5 in series a side | ptap |
| res_vocm | res_ratio_array | res_xhigh_po_0p35 | 2 x 1 Mohm | ptap |
| res_bias | res_ratio_array | res_xhigh_po_0p69 | R_B, 57 kohm | ptap |
| res_rz | res_ratio_array | res_xhigh_po_0p69 | 2 x Rz, 10.2 kohm | ptap |
| res_cmdeg | res_ratio_array | res_xhigh_po_0p35 | 2 x 250 kohm, CMFB degeneration | ptap |
| cap_cc | cap_array | cap_mim_m3_1 | 2 x 8 units of 11 x 11 um in a ring of 20 dummies | ptap |
| cap_4x4 | cap_array | cap_mim_m3_1 | 2 x 2 units of 5 x 5 um in a ring of 12 dummies | ptap |
| pnp_1to8 | pnp_array | pnp_05v5 W3p40L3p40 | 5 x 5, 1:8 in the centre | ptap |
| ring_ptap | guard_ring | | 4 x 4 um inside, 0.6 um wide | ptap |
| ring_ntap | guard_ring | | 4 x 4 um inside, 0.6 um wide | ntap in n-well |
| row_bias | device_row | nfet_01v8_lvt | beta multiplier units 4/2: wide, wide, diode, wide, wide | ptap |
| row_sense | device_row | nfet_01v8_lvt | start-up sense device 16/1 | ptap |
| row_n_left | device_row | nfet_01v8 | enable inverter, NMOS cascode-bias diode, `vcn` switch | ptap |
| row_n_right | device_row | nfet_01v8 | `nb` and `nref` switches, start-up pulls and reset | ptap |
| row_p_left | device_row | pfet_01v8 | `pbias` and `vcp` switches, enable inverter, VOCM switch | ntap in n-well |
| row_p_right | device_row | pfet_01v8 | `ns` and `nv` switches, start-up charge stack of four in series | ntap in n-well |
| row_switch_x | device_row | pfet_01v8 | power-down switch of one first-stage output, placed for `x1` and mirrored for `x2` | ntap in n-well |
| row_cascode_p | device_row | pfet_01v8_lvt | PMOS cascode-bias diode 2/8 | ntap in n-well |

The amplifier `fdota` is drawn from the instances above by `guidra/blocks/fdota_layout.py`, which places them in bands about a vertical axis, with stacked columns beside the axis, and routes the top level with `guidra/route.py`. Its gain and loop rows are held on its extracted netlist. The gain-10 stage `fdota_g10` is drawn by `guidra/blocks/fdota_g10_layout.py`, with `fdota` placed above `fdota_rnet`, and every other row is held on its extracted netlist. `make pictures` redraws the floorplan pictures of the datasheet from the GDS. The datasheet with every row at every corner, and the rows of its Crossings table at every crossing, is `doc/fdota.rst`, and the hand budget is `guidra/sizing.py`.

Every gap between two rows of p-tap cells holds an n-well band on `vdd`, tied by a met1 spine at either edge to the lowest `vdd` strap. Without the bands, Magic's resistance extraction takes the substrate between the rows for one sheet and joins the rings and bodies of all those rows into one dense mesh of resistors on `vss`.

Areas and parameters of the primitives are in `doc/primitives.rst`, and the review of the plan in `doc/design_review.rst`. The crossings of the specification's ranges are run outside CI with `signoff/fdota_crossings.toml`.

## Own instances

A cell that is not among the instances is built from a primitive and its parameters in one command, which writes the three views of that cell under the folder given to `--out`:

```sh
.venv/bin/python -m guidra build --primitive diff_pair --cell my_pair --param device=nfet_01v8 --param w=4 --param l=1 --param fingers=2 --out build/own
```

This writes `build/own/gds/my_pair.gds`, `build/own/spice/my_pair.spice` and `build/own/pins/my_pair.json` and nothing else, because the kit's device bodies are drawn in a scratch folder. The primitives are `diff_pair`, `cascode_mirror`, `res_ratio_array`, `cap_array`, `pnp_array`, `guard_ring` and `device_row`, and their parameters are those of `doc/primitives.rst`. Parameters that are left out keep their defaults.

| value | written as |
|---|---|
| number, int, name | as is (`w=4`, `fingers=2`, `device=nfet_01v8`) |
| true or false | `split_source=true` |
| tuple | comma-separated (`ratios=4,1,1`, `core=AB,BA`, `inner=0,0,4,4`) |
| no value of an optional tuple | `order=none` |
| resistor branches | `NAME:UNITS:JOINED:A:B`, comma-separated (`branches=rb:2:series:a:b`) |
| devices of a row | `NAME:W:L:D:G:S`, comma-separated (`devices=up:1:0.15:out:in:vdd`) |

A resistor array or a device row reads more easily from a TOML file, given with `--from`. The keys are `primitive`, `cell` and the parameters, and each branch or device is a table of its own:

```toml
primitive = "res_ratio_array"
cell = "my_divider"
width = "0p69"
l = 9.0

[[branches]]
name = "upper"
units = 2
joined = "series"
a = "top"
b = "mid"

[[branches]]
name = "lower"
units = 2
joined = "series"
a = "mid"
b = "bot"
```

```sh
.venv/bin/python -m guidra build --from my_divider.toml --out build/own
```

Every primitive checks each parameter when it is made, before any file is written. A value of the wrong type, out of range or not one of the known choices, an unknown parameter or primitive, a missing parameter or a kit that is not installed is refused with one line on stderr that names the cell, the parameter, its value and what it takes, and the command exits with status 2:

```
guidra: my_pair: W = 1000.0 um is over the maximum 50.0 um; w takes a number from 0.42 to 50.0 um on the 5 nm grid
```

In Python the refusal is a `guidra.pdk.ParameterError`, whose attributes `cell`, `parameter`, `value` and `allowed` hold the same facts.

The bounds of every parameter, the 5 nm grid that every size in um must lie on and the rules that tie parameters together are given in `doc/primitives.rst`, section Ranges.

Net names (`body`, the ends of a branch, the terminals of a row device) follow the rule of cell names, and must not be a name that Hdl21 keeps for itself (such as `ports` or `name`) or that the generator gives its own devices and nets. A device row refuses `b`, the port of its ring, as a net name.

An own cell is judged as the library's cells are. A configuration like `signoff/ranges.toml` includes `signoff/primitives.limits.toml`, points its `[library]` at the folder given to `--out` and names the cell in a `[[cell]]`:

```toml
include = "signoff/primitives.limits.toml"
name = "own"

[library]
layout = "build/own/gds/{cell}.gds"
schematic = "build/own/spice/{cell}.spice"
parasitics = "c"

[[cell]]
name = "my_pair"
```

Saved as `signoff/own.toml`, it is run with `signoff run signoff/own.toml --only drc,lvs,pex`, which runs DRC, LVS and extraction on the cell and ends in `SIGNOFF PARTIAL`, because the other checks need benches. Each of the three lines must read `PASS`. A lone ring fails LVS, because its schematic holds no device, and the layout check stands in for it. The layout check takes the folder's pin lists and layouts:

```sh
.venv/bin/python -m guidra.checks.layout build/own/pins --gds build/own/gds
```

The cells at the edges of every primitive's range are kept in `guidra/ranges.py`, and `make views` builds them into `build/ranges` (`python -m guidra build --ranges --out build/ranges`, and `python -m guidra list --ranges` lists them). `signoff/ranges.toml` judges them, and `make check-layout` runs the layout check on that folder as well. That configuration has no bench for its spec check to run, which stands in `signoff/pending` as `ranges:spec:run`, so a clean run of it ends in `SIGNOFF OPEN`.
