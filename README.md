# Guidra

Guidra is a Python library of SKY130 analog layout primitives and the fully differential amplifier `fdota` built from them. The amplifier is closed at a gain of 10 as the differential instrumentation stage of a current-sensor readout that is powered in short bursts, as described in CMOS Microsystem for AC Current Measurement with Galvanic Isolation, section IV.

Every cell is generated from typed Python parameters into three views: a GDS layout (`build/gds/CELL.gds`), a SPICE subcircuit written by Hdl21 (`build/spice/CELL.spice`) and a pin list (`build/pins/CELL.json`). Device bodies come from Magic's kit generators; placement, dummies, guard rings, wiring, vias and labels are drawn with `klayout.db`. The pin lists and schematic netlists are committed under `views/` and must equal the rebuilt ones.

## Setting up

A fresh machine needs two commands, run from the repository's root:

| command | what it does |
|---|---|
| `make` | makes the venv `.venv` with the pinned dependencies and builds every layout and netlist from source |
| `make test` | runs pytest (with the hand budget held against `signoff sim` on the schematic), the layout check on every built cell and the resistor-size check |

The tools below must be on the PATH. They are not installed by the project.

| tool | used for |
|---|---|
| `magic` with the sky130A kit under `PDK_ROOT` | device bodies |
| `signoff` | DRC, LVS, extraction, the specification table, rebuilt views and faults |
| `ngspice`, `netgen`, `klayout` | called by `signoff` |

## Sign-off

`signoff` is the project's sign-off. Only a run that ends in `SIGNOFF PASS` is signed off. `make signoff` runs both configurations at once.

| configuration | cells |
|---|---|
| `signoff/primitives.toml` | every primitive instance |
| `signoff/fdota.toml` | `fdota`, `fdota_rnet`, `fdota_g10` |

Every item not yet met and every part not yet built stands in `signoff/pending` with its reason. `.ci/run` installs what it uses, builds, tests, runs both configurations and prints the pending list and the time of each phase.

## Instances

| cell | primitive | device | size | ring |
|---|---|---|---|---|
| pair_nlvt_in | diff_pair | nfet_01v8_lvt | 4 fingers of 8/2 a side, 2 ABBA rows | ptap |
| pair_n_small | diff_pair | nfet_01v8 | 2 fingers of 1/0.5 a side, 1 row | ptap |
| pair_plvt | diff_pair | pfet_01v8_lvt | 2 fingers of 5/2 a side, 1 row | ntap in n-well |
| pair_nlvt_cm | diff_pair | nfet_01v8_lvt | 2 fingers of 8/2 a side, a source for each side | ptap |
| pair_plvt_cs | diff_pair | pfet_01v8_lvt | 2 fingers of 8/1 a side | ntap in n-well |
| mirror_n_tail | cascode_mirror | nfet_01v8 | 1 uA reference, outputs 4, 1, 1, 1, 1, 8, 8, 2 uA | ptap |
| mirror_p_load | cascode_mirror | pfet_01v8_lvt | 1 uA reference, five outputs of 1 uA | ntap in n-well |
| mirror_p_cmfb | cascode_mirror | pfet_01v8_lvt | 2 uA reference, outputs 1, 1 uA | ntap in n-well |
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

The amplifier `fdota` and its gain-10 stage `fdota_g10` are schematics in `guidra/blocks/fdota.py`, written to `build/spice/` by `make`. They are not laid out yet, so their rows are held on the schematic and stay open in `signoff/pending`. The datasheet with every row at every corner and crossing is `doc/fdota.rst`, and the hand budget is `guidra/sizing.py`.

Areas and parameters of the primitives are in `doc/primitives.rst`, and the review of the plan in `doc/design_review.rst`. The crossings of the specification's ranges are run outside CI with `signoff/fdota_crossings.toml`.
