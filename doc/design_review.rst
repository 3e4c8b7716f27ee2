Design review
=============

Findings R1 to R10 come from Design review of the plan, which was written before any block was drawn, and are given here in the project's words. Each gives the case that fails, its severity, the change made to the plan, and what now covers it. Where the part is not built yet, the row of ``signoff/pending`` that stands for it is named instead. Cases C1 and C2 come from a second reading of the plan, by hand calculation. C1 has since been simulated on the schematic of ``fdota_g10`` and fixed. For C2 the four mismatch benches have been run at every corner; the PSRR figures at the cold corners are not yet trustworthy. Case P1 comes from faults planted into copies of the built primitives, which the layout check and LVS both passed before the check was extended. Findings L1 to L5 come from the second round of Design review of the plan, on its section Layout, and are given with the runs made since ``fdota`` was laid out. Findings F1 to F8 come from its fourth round, a reading of the first ``fdota`` layout (commit 7cba4eb) with its extracted netlist, faults planted in copies of the built cells and own cells at a user's sizes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The loop-gain rows sat on ``fdota_g10``, whose loops pass through no pair of ports, so no series probe fits into the flat extracted netlist and a quartered Cc would go unseen.
     - serious
     - Gain and loop rows are held on ``fdota`` with the extracted ``fdota_rnet`` and the probe at the ``fdota`` outputs, ``cmsp`` and ``cmsn`` beyond it. The closed-loop overshoot of ``fdota_g10`` is compared with the probe's margin.
     - ``benches/openloop.sp``, ``benches/loop_diff.sp`` and ``benches/loop_cm.sp`` on ``fdota`` with ``fdota_rnet``, met on the schematic at every corner; the fault ``quarter_comp_cap``; ``unbuilt:bench:overshoot`` for the second simulation
   * - R2
     - A single cascode-bias branch for both polarities stacks a PMOS cascode diode on the NMOS one. At ss_cold_low this leaves about 20 mV for the 4x device and R_B, so the beta multiplier falls into triode.
     - serious
     - A second low-voltage branch biases the PMOS cascode gates, fed from its own 2 uA output of the NMOS mirror. Both cascode gates need a start-up pull, because each branch runs only once the other mirror does.
     - ``benches/startup.sp`` at ss_cold_low and every other corner and crossing; ``unbuilt:bench:bias`` for the headroom figures
   * - R3
     - Resistor units of 0.69 x 34.5 um have 0.95 % mismatch sigma, which gives the closed stage 1.28 % common-mode to differential gain, so about 17 of 40 samples would miss 60 dB CMRR.
     - serious
     - The network is 14 identical ``res_xhigh_po_2p85`` units of l = 142.5 um (0.24 % sigma), with R1 two in parallel and R2 five in series. The distributed pole of R2 enters the phase budget.
     - ``fdota_rnet`` in ``signoff/primitives.toml`` with the row ``rnet_cm_to_dm`` (40 samples, 0.236 % sigma in ``signoff sim signoff/primitives.toml rnetcm`` on commit 9e349fd), ``tests/test_rnet_hand.py``, ``make check-resistors``; the CMRR and residual benches of ``fdota_g10`` (worst of 40 samples 65.5 dB and 532 uV on the schematic), held against each other by ``tests/test_residual_cmrr.py``
   * - R4
     - A start-up bench that takes the final value from its own run passes an amplifier that never starts or that saturates, because the outputs decay into the 1 mV band through the feedback network.
     - serious
     - The bench starts from the ``en``-low operating point, runs 100 us, checks the final state against its stimulus and prints 999 on a wrong state. The fault ``no_startup`` and a 5 uA minimum on the supply current go with it.
     - ``benches/startup.sp`` (prints 999 on a wrong final state), the fault ``no_startup`` and the goal on the supply figure in ``signoff/fdota.toml``
   * - R5
     - A CMFB authority of 20 % was picked so that ``half_tail`` would be caught. Sized for the circuit instead, the fault moves the gain by under 1 dB.
     - serious
     - The authority is sized in ``guidra/sizing.py`` from six sigma of the load-to-tail mismatch plus its corner spread. ``half_tail`` is caught or listed as a miss with its figures.
     - ``guidra/sizing.py`` gives 30 % needed against 50 % drawn (``python -m guidra.sizing`` on commit 655f59d), held by ``tests/test_sizing.py``; the fault ``half_tail`` is caught by the gain row
   * - R6
     - The layout check as first planned rejects a clean cap array (no ring) and a clean pnp array (no dummies), and a ring shared by a parent cell hides a pair whose own ring was deleted.
     - moderate
     - The cap array has a p-tap ring and the pnp array is 5 x 5 with a dummy ring. Every primitive draws its own ring in its own cell, and no block adds a second one. Every pair, mirror and array built so far draws its own ring.
     - ``make check-layout`` and its planted cases in ``tests/test_layout_check.py`` (ring removed, ring cut, end dummy missing, ring only in the parent cell, cap or pnp array with a unit missing, cap array with its dummies untied), the fault ``no_guard_ring`` in ``signoff/primitives.toml``
   * - R7
     - A bypass capacitor on ``vocm`` slows start-up by 3.8 us per pF, so 10 pF would need 38 us.
     - moderate
     - The ``vocm`` load is limited to 1 pF and the start-up bench carries 1 pF.
     - ``benches/startup.sp`` with 1 pF on ``vocm``
   * - R8
     - The noise budget counted R1 alone. With R2 and the input pair's flicker noise it reaches 107 to 117 nV/rtHz.
     - moderate (stretch row)
     - Both resistors and the pair's flicker noise are in the budget, and the pair's gate area is set with the ``.noise`` bench.
     - ``benches/noise.sp`` with the thermal noise of every ``res_xhigh_po`` body put back (``guidra/bench/noise.py``): 65.2 to 82.3 nV/rtHz over the corners on the schematic, 51.7 to 65.3 without the bodies (``doc/fdota.rst``, commit c0a9cbc); ``tests/test_noise_bench.py`` holds tt within 10 % of the hand sum
   * - R9
     - The CI work had no time budget and counted 47 to 63 minutes on two cores.
     - moderate
     - The residual bench runs one 500 Hz period at a 2 us step, each fault rebuilds only what it touches, both sign-off runs start at once and ``.ci/run`` prints each phase's time.
     - ``.ci/run`` phase times
   * - R10
     - Hand constants were off: the output pole, the PMOS pair's mismatch (15.4 mV um), the resistor unit (108.8 kohm) and the MiM density (2.00 fF/um2).
     - minor
     - The plan was corrected, and ``guidra/sizing.py`` takes the kit's values.
     - ``tests/test_sizing.py`` against the schematic
   * - C1
     - The CMFB pairs replicate the first stage (gm/ID near 23), so each steers as tanh(V/87 mV). With 60 mV at the input each output swings 0.3 V, both pairs are fully steered and the common-mode sense gain collapses. The output common mode then has to move about 250 mV before the loop regains its 23 % of control, and no bench swings the outputs beyond about 50 mV.
     - serious
     - The datasheet states a full-scale output of 0.3 V a side. The CMFB pairs are degenerated so their sense stays linear beyond it, and a full-scale bench at every corner checks closed-loop gain and output common mode.
     - ``benches/fullscale.sp`` and the project's rows ``fullscale_gain`` and ``fullscale_common_mode``. The case held: with the replica pairs the output common mode moved 19 to 157 mV from ``vocm`` at a 60 mV input. Fixed by split tails with 250 kohm between each pair's sources; the error is now at most 10.7 mV over the corners and 13.2 mV over the crossings (``doc/fdota.rst``)
   * - C2
     - Mismatch runs only at tt, so a corner failure of offset, CMRR, PSRR or residual can ship. An uncascoded tail in triode at ss_cold_low gives about 1.1 per volt of common-mode current change and, with 0.5 mV of load offset, 57 dB CMRR.
     - moderate
     - The locked rows stay. Before a release the four 40-sample benches run once at every other corner outside CI against the same limits, and every miss goes into ``signoff/pending``.
     - offset and residual at every corner, 40 samples each, met (``doc/fdota.rst``); CMRR met where its runs are sound; PSRR at the cold corners open as ``unbuilt:run:corner_mismatch`` and ``open:ac_operating_point``
   * - P1
     - The layout check saw only rings and end dummies. A pair redrawn from ABBA to BABA or AABB rows in the layout only, a cap array with every A unit on one side, one input finger 2 % wider, end dummies shrunk or moved away from their row, a ring with a single licon and mcon, passed both the check and LVS, and a layout without a pin list passed LVS and was never read by the check. ``fdota_rnet``, ``res_rz`` and ``res_cmdeg`` carried met3 rails over their resistor bodies.
     - serious
     - The check groups devices into branches by their drawn nets and holds each branch's centroid against the pin list within 0.05 of the pitch, holds unit sizes and dummy places to 5 nm, allows no stretch over 2 um without a ring contact, reads every layout in the build, and rejects metal of another net over a resistor body. The resistor arrays route their rails off the bodies.
     - ``make check-layout`` on every instance, and the planted cases of ``tests/test_placement_check.py`` listed in ``doc/primitives.rst`` (section Layout check), each caught
   * - L1
     - With only the six MOS primitives extracted, the loop benches ran 6 to 7 times and the start-up and residual benches 10 to 11 times slower than on the schematic, about 57 minutes on two cores for the ``fdota`` run.
     - serious
     - The budget is set from measured runs of the laid-out ``fdota`` and ``fdota_g10``. The loop benches and the transient ``fdota_g10`` benches select klu, which gave the same printed figures at tt. The start-up bench runs at a 100 ns maximum step with the band exit interpolated, and the residual bench sums one period of the tone. n-well bands between the p-tap rows of ``fdota`` cut its extracted resistor pieces from 49,095 to 8,365. No corner, sample or bench was dropped.
     - ``.ci/run`` phase times in ``README.md``; the proof runs of each cut in ``doc/fdota.rst`` (Simulator notes) and the bands in ``doc/fdota.rst`` (Layout)
   * - L2
     - The routing-symmetry check compared whole nets, but ``mirror_p_load`` alone gave ``x1`` and ``x2`` 6.3 fF apart (out4 and out5 17 % apart), so it would fail however the top level was mirrored.
     - serious
     - The bound applies to what the top level adds, each cell lists its own pairs, and the primitives' own differences go into the datasheet. Pairs and mirrors place the rails of each pair of nets at mirrored places, and the router draws the second net of a pair as the image of the first. ``mirror_p_load`` closes its output buses with a source bus, which brings out4 and out5 to 27.69 and 27.70 fF.
     - ``make check-symmetry`` on ``fdota`` and ``fdota_g10`` in ``make test`` with ``tests/test_symmetry.py``, every pair within its bound (``doc/fdota.rst``, Routing symmetry); port capacitances in ``doc/primitives.rst``
   * - L3
     - ``quarter_comp_cap`` gave 55.7 deg on the schematic, and 116 fF of plate-to-plate wiring across each quartered Cc would raise it to 62.5 deg, so the fault could escape after extraction.
     - serious
     - The tracks to the two plates of each Cc run side by side and never on one another, every coupling across Cc is extracted, and the fault is held on the extracted ``fdota``. Cc is never resized for it.
     - ``tests/test_fdota_layout.py`` (plate tracks never stacked); the fault ``quarter_comp_cap`` in ``signoff run signoff/fdota.toml``, caught at every corner on the extracted ``fdota`` (``doc/fdota.rst``, Layout)
   * - L4
     - met4 was both the supply-strap layer and the only layer that may cross an instance, so a crossing under a strap would short to a rail, and ``cap_cc``'s top plates are met4 ports.
     - moderate
     - ``vdd`` and ``vss`` run as met5 straps with via4 to met4 pads, off the input pair and ``cap_cc``, and met4 carries the crossings and the ``za`` and ``zb`` entries.
     - DRC and LVS of ``fdota`` in ``signoff run signoff/fdota.toml``; ``tests/test_fdota_layout.py`` (straps off the input pair and the cap, no met4 over the input pair, the cap or a resistor)
   * - L5
     - The comparator of the balancing loop sees the chain's DC offset, about 13 mV sigma at the chain output, so a 500 Hz residual toggles it only above that, and the loop would stop with millivolts left in most parts.
     - serious
     - DC is removed ahead of the comparator, by AC coupling well below 500 Hz or by comparing half periods, and the offset that remains enters the comparator's threshold budget.
     - the comparator's threshold and hysteresis benches and the balancing-loop bench of the next release, open as ``unbuilt:next:comparator`` and ``unbuilt:next:balancing_loop``
   * - F1
     - ``inp`` ran 251 um beside ``outp`` and 234 um beside ``t1a`` on met3 (24.9 and 21.9 fF), and with those four couplings moved to ``vss`` pm_diff at tt rose from 78.59 to 80.05 deg.
     - serious
     - The inputs enter at the lower edge straight below ``pair_nlvt_in``, whose gates are labelled at the lower end of their rails and parted from its drains by shield rails on ``vss``. No input runs beside a net that moves with the outputs without a free track between them, and the top level adds at most 2 fF to any such coupling. ``inp`` to ``x1`` and ``inn`` to ``x2`` stay over 2 fF in all, inside the pair's own fingers (``open:input_coupling_in_pair``).
     - ``make check-coupling`` in ``make test`` with ``tests/test_coupling.py``, the input-coupling table of ``doc/fdota.rst`` (Input coupling), ``tests/test_fdota_layout.py`` (no input beside a moving net), and pm_diff at tt on the extracted ``fdota`` against the schematic ``fdota`` with the extracted ``fdota_rnet`` (``doc/fdota.rst``, Extraction)
   * - F2
     - 1.8 deg of the extracted margin loss came from ``fdota_rnet``'s own capacitance (schematic ``fdota`` with extracted ``fdota_rnet``: 80.76 deg), which the datasheet had charged to ``fdota``'s layout.
     - moderate
     - The datasheet's Extraction section gives pm_diff for the schematic, for the schematic ``fdota`` with the extracted ``fdota_rnet`` and for both extracted, at every corner, and ``open:pm_diff_rail_order`` is closed with its cause.
     - the pm_diff table of ``doc/fdota.rst`` (Extraction) from ``signoff run signoff/fdota.toml`` on commit c3d3fbc and ``signoff sim signoff/fdota.toml loopdiff --schematic -D netlists=build/mixed`` on commit 4088684
   * - F3
     - The mirrors reordered only their met3 exits, and their met2 buses kept the order ``s``, ``ref``, ``out1`` and up, so ``x1`` coupled 9.45 fF to ``nref`` and ``x2`` 0.41 fF, and ``vdd`` 30.2 fF to ``x2`` and 11.9 fF to ``x1``. The totals balanced, so the symmetry check passed.
     - serious
     - Every matched pair of a mirror is stacked between source buses so that each net has its partner's neighbours, mirrored outputs nested with the pair of most units innermost, and their rails stand either side of a middle closed by ``s`` rails. The shielded pair gets a source bus above its drains too, and the resistor arrays nest their mirrored branches' nets between two body buses. A tap strip between the tiers of ``mirror_n_tail`` keeps its middle rows within the kit's latch-up distance. The symmetry check holds every pair neighbour by neighbour, in ``fdota``, ``fdota_g10`` and every primitive with matched ports.
     - ``make check-symmetry`` in ``make test`` with ``tests/test_symmetry.py``, on commit c3259c7 every pair within 1.78 fF of its partner's neighbour; ``tests/test_cascode_mirror.py`` and ``tests/test_res_ratio_array.py`` (partnered neighbours of every stack); the coupling table of ``doc/primitives.rst`` (Cascode mirror)
   * - F4
     - 45,680 of the 49,095 resistor pieces of the extracted ``fdota`` lay on ``vss``, among 944 nodes and up to 9.9e14 ohm, and with the supplies merged loopdiff ran in 4.1 s instead of 24 s while pm_diff moved by 0.03 deg.
     - serious (CI budget)
     - The open substrate between the cells was the cause, which Magic joins contact by contact across up to about 20 um. N-well bands on ``vdd`` fill every gap beside a band of p-tap cells, and n-well fences part the neighbours inside the input and ``res_rz`` bands. The pieces left lie inside the cells' own rings, where Magic's substrate tile and ``signoff``'s reduction join every two supply terminals of a ring, and stand as the ``tool:`` row ``open:supply_pieces``.
     - the piece counts of ``doc/fdota.rst`` (Extraction, Supply pieces); ``tests/test_fdota_layout.py`` (every such gap and neighbour closed by n-well); the phase times of ``.ci/run`` in ``README.md``
   * - F5
     - ``fdota`` covered 86,063 um2, with its instances on 25 % of it and its drawn devices on 8.5 %.
     - moderate
     - A floorplan of bands with stacked columns, the tail mirror in two rows and upside down over the degeneration resistor, Rz split beside the CMFB load, ``cap_cc`` as two rows of eight on top, and margins of 3.2 and 6.4 um. ``fdota.area_um2`` is held at no more than 45,000 um2 as a goal.
     - the goal in ``signoff/fdota.toml``, met with 42,912 um2 in ``signoff run signoff/fdota.toml`` on commit c3d3fbc and in ``.ci/run`` on commit 1097ac7, and with 44,140 um2 after the restacking of F3 (commit a65b06d); ``tests/test_fdota_layout.py`` (area under the goal)
   * - F6
     - A device body instanced in ``fdota`` outside every primitive passed the layout check, which read only the shapes drawn in the block's own cell.
     - moderate
     - The layout check walks the block's whole hierarchy and fails a diff, tap, poly, polyres or capm shape in any subcell that the pin list does not place, with the subcell's name and place, an n-tap band in the block's n-well aside.
     - ``make check-layout`` in ``make test``; ``tests/test_block_hierarchy_check.py`` (bodies planted at the top level and one and two cells down, an extra copy of a listed cell, a moved instance, a missing and a garbled GDS)
   * - F7
     - Inside the documented ranges four own cells failed DRC: LU.2 and LU.3 in a 50/20 pair and a 50/20 device row (and a pair of 30/1 with 8 fingers), P+poly.1a in resistor units of l = 0.5 um, psdm.1 and nsdm.1 in a ring of 0.5 um inner box.
     - serious
     - Pairs, device rows and mirrors that the ring (and a mirror's strip between tiers) leaves out of latch-up reach are drawn with a tap fence between every two columns. Resistor units start at 0.51 um, refused below with P+poly.1a named. A ring's implant hole under 0.38 um is filled. ``signoff/ranges.toml`` holds 30 cells at the edges of every range, and ``.ci/run`` runs drc, lvs and pex on them.
     - ``signoff run signoff/ranges.toml --only drc,lvs,pex`` in ``.ci/run``; ``tests/test_latchup.py`` (fences, filled holes, the l bound, and the failing cells through ``signoff``); ``tests/test_ranges.py`` (the list against every ``limits()``)
   * - F8
     - Sizes off the 5 nm grid were drawn snapped and written unsnapped: L = 0.152 failed LVS, W = 1.003 passed only inside LVS's 1 %, and a ring of width 0.603 was drawn 0.605 wide.
     - moderate
     - Every length and width off the 5 nm grid is refused with a message that says so, and a resistor length off 10 nm too, because the kit's generator snaps each half of the body to 5 nm (l = 9.005 um was drawn 9.01 um long).
     - ``tests/test_parameters.py`` (each kind of size just off the grid and on it); ``tests/test_latchup.py`` (resistor lengths on the 10 nm grid)
