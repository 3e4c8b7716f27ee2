fdota
=====

``fdota`` is a two-stage Miller-compensated fully differential amplifier for the current-sensor readout, and ``fdota_g10`` is the same amplifier closed at a gain of 10 by the resistor array ``fdota_rnet``. It amplifies the difference of the two Hall front-end outputs and rejects their common mode, as the instrumentation stage of CMOS Microsystem for AC Current Measurement with Galvanic Isolation, section IV. The readout runs in short bursts, so the amplifier has an enable input, starts in a few microseconds and draws no bias current when disabled. Both cells are built in ``guidra/blocks/fdota.py`` from the primitives' schematic views. ``fdota`` is laid out from the primitives, and ``fdota_g10`` places the laid-out ``fdota`` and ``fdota_rnet`` (Layout).

Circuit
-------

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - current at tt
   * - bias generator
     - beta multiplier of ``nfet_01v8_lvt`` 4/2, one unit as diode and four with R_B (``res_bias``, 2 x ``res_xhigh_po_0p69`` of l = 9 um, 57 kohm) in their source; cascoded PMOS mirror ``mirror_p_load`` (``pfet_01v8_lvt`` units 4/8, cascodes 4/1)
     - 2 x 1.0 uA
   * - cascode bias
     - NMOS cascode gate from a ``nfet_01v8`` 1/4 diode at 1 uA; PMOS cascode gate from a ``pfet_01v8_lvt`` 2/8 diode at 2 uA, fed by its own output of the NMOS mirror
     - 3 uA
   * - NMOS mirror
     - ``mirror_n_tail``: ``nfet_01v8`` units 2/2 with cascodes 2/0.5, 0.5 uA a unit, fed with 1 uA from the PMOS mirror
     - 1 uA reference
   * - first stage
     - ``pair_nlvt_in`` (4 fingers of 8/2 a side, 2 ABBA rows), tail 4 uA; each side's load is 1 uA fixed (``mirror_p_load``) and 1 uA controlled by the CMFB (``mirror_p_cmfb``, units 4/4)
     - 4 uA
   * - CMFB amplifier
     - two ``pair_nlvt_cm`` (2 fingers of 8/2 a side, the input pair's unit), ``cmsp`` or ``cmsn`` against ``vocm``, each side on its own 1 uA tail with 250 kohm (``res_cmdeg``) between the two sources; the sensing side's diode (``ns``) is the reference of ``mirror_p_cmfb`` and the ``vocm`` side's diode (``nv``) its diode branch, each four cascoded 4/4 units
     - 2 x 2 uA
   * - second stage
     - ``pair_plvt_cs`` (2 fingers of 8/1 a side) into the 8 uA cascoded sinks of ``mirror_n_tail``
     - 2 x 8 uA
   * - compensation
     - ``cap_cc`` (8 units of 11 x 11 um a side, 2.11 pF with its wiring) in series with Rz (``res_rz``, 2 x ``res_xhigh_po_0p69`` of l = 6.5 um in parallel, 10.2 kohm) from each first-stage output to its output
     - 
   * - VOCM divider
     - ``res_vocm``, 2 x 1 Mohm, switched at the top by a PMOS
     - 0.9 uA
   * - start-up
     - four ``pfet_01v8`` 0.42/8 in series charge the start node, an ``nfet_01v8_lvt`` 16/1 on the bias gate discharges it; while it is high two ``nfet_01v8`` 1/1 pull the PMOS mirror gate and the PMOS cascode gate down
     - about 0.3 uA
   * - total
     - 
     - 31.4 uA

The CMFB authority, the share of each side's load that the CMFB controls, is 50 %. ``guidra/sizing.py`` derives what it must be from six sigma of the mismatch between the fixed load and half the tail, plus 1 % of corner spread in the mirror ratios and a 10 % margin, which gives 30 %. A rise of the output common mode steers more current into the sensing diode, which lowers its gate, raises the controlled load current, lifts both first-stage outputs and turns the second stage down.

The CMFB pairs replicate the input pair, so undegenerated they steer fully near 0.3 V a side, and at a 60 mV input the output common mode drifted up to 157 mV from ``vocm``. Each pair therefore has a tail on either side and 250 kohm between its sources, which keeps the sense linear at full swing. That lowers the common-mode loop gain about sevenfold. At 500 kohm the start-up failed at ss_cold_low and the common-mode error at small signal rose to 11 mV at fs_hot_low, so 250 kohm was kept. The controlled-load mirror uses 4/4 units, because with 4/8 units its gate node carried about 1.45 pF against a 17 uS diode, a pole near 1.9 MHz that brought the common-mode margin down to 50.7 deg at one crossing.

The ``vocm`` side of the CMFB pairs is loaded by the diode branch of ``mirror_p_cmfb``, four cascoded stacks of the sensing diode's unit and cascode with the cascode gate on ``vcp``, placed in the same row on the same centroid. Until commit 5badc70 it was four plain ``pfet_01v8_lvt`` 4/4 diodes, which had no cascode and so did not equal the sensing diode. Now ``nv`` has the sensing diode's cascode, so its units run at the same drain voltage and the two loads have the same output resistance. At tt ``ns`` and ``nv`` are 0.10 mV apart in the operating point of the open-loop bench, against 0.53 mV with the plain diodes. Against a run of the same benches on commit 012d9f0, no nominal figure at the eleven corners moved by more than 0.004 dB or 0.004 deg, the start-up time moved by at most 0.32 % (ff_hot_high) and the full-scale common-mode error by at most 0.017 mV (sf_cold_low). The mismatch figures are drawn afresh, because the draw follows the order of the devices, so they are compared by their sigma and their worst sample.

.. list-table:: Mismatch rows before and after the diode branch, 40 samples at tt
   :header-rows: 1

   * - figure
     - 012d9f0
     - 4451544
   * - offset sigma
     - 1.275 mV
     - 1.327 mV
   * - worst CMRR
     - 65.45 dB (sample 10)
     - 65.48 dB (sample 18)
   * - worst PSRR
     - 71.72 dB (sample 10)
     - 71.25 dB (sample 18)
   * - worst residual
     - 532.1 uV (sample 10)
     - 529.4 uV (sample 18)
   * - worst full-scale common-mode error
     - 48.9 mV
     - 51.5 mV
   * - worst full-scale gain error
     - 4.22 %
     - 5.65 %

Both columns come from ``signoff sim signoff/fdota.toml offset cmrr psrr residual fullscale --schematic --samples 40 --corner tt -j 4``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - fdota
     - fdota_g10
   * - inp, inn
     - inputs
     - inside, from ``fdota_rnet``
   * - vip, vin
     - 
     - stage inputs
   * - outp, outn
     - outputs, full scale 0.3 V a side around ``vocm``
     - same
   * - cmsp, cmsn
     - CMFB sense inputs
     - tied to ``outp``, ``outn``
   * - vocm
     - divider output, can be overdriven, at most 1 pF of load
     - same
   * - en
     - 1.8 V CMOS, high to run
     - same
   * - vdd, vss
     - supply
     - supply

When ``en`` is low every PMOS gate is pulled to VDD and every NMOS gate to VSS, the VOCM divider and the start-up path are cut, and the outputs are undriven. That is also the zero-current state of the bias generator, from which the start-up bench starts. The full-scale input of ``fdota_g10`` is 60 mV differential, 0.6 V differential at the outputs.

Specification on the schematic
------------------------------

The table gives every row that the schematic is held to, at the eleven corners of ``signoff/fdota.limits.toml``. It was made on commit 5badc70 by ``signoff sim signoff/fdota.toml openloop loopdiff loopcm supply startup fullscale powerdown noise --schematic --samples 0 -j 4 --corner`` with the eleven corners named. Offset is a mismatch row. Over 40 fixed-seed samples at tt its sigma is 1.327 mV against at most 2 mV, from ``signoff sim signoff/fdota.toml offset cmrr psrr residual fullscale --schematic --samples 40 --corner tt -j 4`` on commit 4451544, whose netlists of ``fdota`` and ``fdota_g10`` are those of 5badc70. Every row is met at every corner. These figures leave out the resistor bodies' drift. The supply current and the start-up time with the drift at the hot and cold corners are in the table under Resistor drift. ``signoff run`` holds the rows on the extracted netlists, the gain and loop rows on the extracted ``fdota`` and the others on the extracted ``fdota_g10`` (Layout).

.. list-table::
   :header-rows: 1

   * - corner
     - dc_gain (dB)
     - pm_diff (deg)
     - pm_cm (deg)
     - supply_current (uA)
     - startup (us)
     - fullscale_gain (%)
     - fullscale_common_mode (mV)
   * - tt
     - 69.88
     - 82.56
     - 85.54
     - 31.45
     - 5.581
     - 0.3733
     - 2.154
   * - ss_cold_low
     - 69
     - 83.46
     - 86.47
     - 22.86
     - 7.057
     - 0.4088
     - 1.156
   * - ss_hot_low
     - 69.55
     - 83.23
     - 86.17
     - 28.83
     - 6.936
     - 0.385
     - 1.52
   * - ss_hot_high_rlo
     - 70.35
     - 81.94
     - 84.76
     - 43.21
     - 4.4
     - 0.3581
     - 1.982
   * - ff_hot_low
     - 67.02
     - 81.37
     - 83.78
     - 41.07
     - 4.229
     - 0.5193
     - 4.237
   * - ff_hot_high
     - 67.89
     - 81.37
     - 83.94
     - 44.09
     - 4.335
     - 0.4744
     - 1.496
   * - ff_cold_high_rhi
     - 70.32
     - 83.09
     - 86.35
     - 26.01
     - 7.078
     - 0.3578
     - 2.706
   * - sf_cold_low
     - 68.6
     - 83.03
     - 85.95
     - 26.54
     - 5.628
     - 0.4276
     - 1.338
   * - sf_hot_high
     - 70.58
     - 82.76
     - 85.77
     - 36.08
     - 5.667
     - 0.3482
     - 1.991
   * - fs_cold_high
     - 70.11
     - 82.35
     - 85.46
     - 30.22
     - 5.618
     - 0.3674
     - 2.811
   * - fs_hot_low
     - 65.18
     - 82.06
     - 84.74
     - 34.54
     - 5.399
     - 0.6435
     - 10.72
   * - limit
     - at least 60
     - at least 60
     - at least 50
     - at most 60
     - at most 20
     - at most 2
     - at most 20

The worst supply current, start-up time and full-scale common mode below are the figures with the resistor drift stand-in, from the run of ``make drift`` on commit 9dce136 (Resistor drift). The other rows are the figures without the drift, which moves them by less than 1 % and the full-scale gain error by less than 0.01 percentage points.

.. list-table:: Worst figure and margin of each row
   :header-rows: 1

   * - row
     - worst
     - corner
     - margin
   * - dc_gain
     - 65.18 dB
     - fs_hot_low
     - 5.18 dB
   * - pm_diff
     - 81.37 deg
     - ff_hot_high
     - 21.4 deg
   * - pm_cm
     - 83.78 deg
     - ff_hot_low
     - 33.8 deg
   * - supply_current
     - 50.73 uA
     - ff_hot_high
     - 9.27 uA
   * - offset_sigma
     - 1.327 mV
     - tt, 40 samples
     - 0.673 mV
   * - startup
     - 7.979 us
     - ff_cold_high_rhi
     - 12.0 us
   * - fullscale_gain
     - 0.6435 %
     - fs_hot_low
     - 1.36 %
   * - fullscale_common_mode
     - 12.73 mV
     - fs_hot_low
     - 7.27 mV

``fullscale_gain`` and ``fullscale_common_mode`` are the project's own rows for the full-scale input, from case C1 of ``doc/design_review.rst``. Both are judged at nominal. Over 40 mismatch samples at tt, the run on commit 4451544 above put the output common mode up to 51.5 mV from ``vocm`` (sigma 13.0 mV, mean 21.5 mV, 22 samples over 20 mV) and the gain error up to 5.65 %, which counts the input offset that ``offset_sigma`` holds. On commit 012d9f0, before the diode branch, the same command gave 48.9 mV (sigma 13.3 mV, 18 samples over 20 mV) and 4.22 %. The common-mode spread is open in ``signoff/pending`` as ``open:fullscale_mismatch`` and its cause is not analysed yet.

The start-up bench starts from the operating point with ``en`` low, raises ``en`` at 1 us, runs 100 us with 1 pF on ``vocm`` and 2 pF on each output, and takes the time until both outputs stay within 1 mV of their final values. It runs at a maximum step of 100 ns, and the last exit from the 1 mV band is interpolated between the two time points about it. It prints 999 unless the final differential output is within 2 % of 100 mV, the output common mode within 20 mV of ``vocm`` and the supply current above 5 uA.

Layout
------

``fdota`` is drawn from primitive instances only, by ``guidra/blocks/fdota_layout.py``, and every device of the block sits in a primitive with its own guard ring. The block adds no ring and no device, which ``make check-layout`` confirms while it judges every instance inside ``build/gds/fdota.gds`` as it judges the lone cells. The check walks the whole hierarchy of the block, and a diff, tap, poly, polyres or capm shape in any subcell that is not placed where the pin list gives fails it, reported with the subcell's name and place. The cell is 166.85 um wide and 267.50 um high and covers 44,140 um2 (``fdota.area_um2`` of ``signoff run signoff/fdota.toml`` on commit a65b06d), which the configuration holds at no more than 45,000 um2 as a goal. It covered 42,912 um2 (commit c3d3fbc) before the mirrors, the input pair and the arrays were restacked for matched neighbours and ``mirror_n_tail`` got its tap strip between tiers, which added 7.36 um of height. The first drawing (commit 7cba4eb) covered 86,063 um2 with a tail mirror of one row 180 um long.

.. image:: pictures/fdota.png
   :width: 60 %

The picture, and that of ``fdota_g10`` below, are drawn from the GDS by ``make pictures`` (``doc/pictures/floorplan.py`` under ``klayout -zz``), with each instance as a named box and the top-level wiring.

The instances stand in bands about one vertical axis. A band holds one column on the axis and columns on either side, and a column is one cell or a stack of cells, placed from the band's lower edge. The CMFB pair, the ``x2`` switch and the ``zb`` resistor on the right are exact mirror images of the cells on the left, and the pairs and mirrors on the axis have their rails of each differential pair of nets at mirrored places. ``mirror_n_tail`` is drawn in two rows and turned upside down, so that its rails leave downward into the gap above ``res_cmdeg``, where the tails of the pairs and the degeneration resistor meet them. Rz is two one-branch ``res_rz`` cells beside the CMFB load, and ``res_cmdeg`` is two half-length units a side in the order p, n, p, n, so that both sides are mirror images.

.. list-table::
   :header-rows: 1

   * - band, top to bottom
     - left of the axis, outward
     - on the axis, bottom up
     - right of the axis, outward
   * - compensation
     -
     - ``cap_cc`` (two rows of eight)
     -
   * - PMOS load
     -
     - ``mirror_p_load``
     -
   * - CMFB load
     - ``row_switch_x`` (``x1``), ``res_rz`` (``za``)
     - ``mirror_p_cmfb``
     - ``row_switch_x`` (``x2``), ``res_rz`` (``zb``), both mirrored
   * - second stage
     - ``row_cascode_p`` below ``row_p_left``
     - ``pair_plvt_cs``
     - ``row_p_right``
   * - NMOS mirror
     -
     - ``mirror_n_tail``, upside down
     -
   * - input
     - ``pair_nlvt_cm`` below ``row_n_left``, then ``res_vocm``
     - ``pair_nlvt_in``, ``res_cmdeg``
     - ``pair_nlvt_cm`` (mirrored) below ``row_n_right``, then ``row_bias``, ``res_bias`` and ``row_sense`` bottom up

The gap between two bands, and between two cells of a stack, is the room that the deepest rail staircases meeting there need, with two free tracks, and at least 6.4 um between bands and 4.8 um in a stack. The margin is 3.2 um above and below and 6.4 um at the sides, which is the corridor beside ``cap_cc`` for the wires to its plates.

The top level is routed on a grid of 0.8 um in met2, met3 and met4, with 0.4 um wires and 0.5 um via pads. met2 and met3 stay in the channels between instances, at least 0.6 um from any cell's outline, and met3 at least 1.6 um from ``cap_cc``'s, which keeps other nets 1.2 um from its bottom plates (capm.2b). A rail leaves its cell on met3 straight up or down from its label, and rails side by side leave in a staircase so that none is walled in. met4 crosses mirrors, pairs and device rows but never the input pair, ``cap_cc`` or a resistor array. ``za`` and ``zb`` reach the top-plate straps of ``cap_cc`` on met4 from beside the cell, and the outputs reach the bottom-plate straps on met3 lower down the same side. Both sides leave their straps at the same heights, because every strap of ``cap_cc`` spans all of its tracks, and the exits of each strap are held for its net before any routing. A plate's track never lies on, under or over a track of the other plate of the same Cc. ``vdd`` and ``vss`` are met5 straps across the cell in the gaps, ``vss`` in the two gaps of the NMOS bands and below ``cap_cc``, ``vdd`` in the two gaps of the PMOS bands. Each supply's straps are joined by a bar at either edge, the ``vdd`` bars 5 um inside the ``vss`` bars, and tied to met4 pads of 2 um through via4. Every ring's port is routed to its rail like any other pin.

The inputs enter at the lower edge straight below the gate rails of ``pair_nlvt_in``, 1.6 um of met3 each. That pair is drawn with its gates labelled at the lower end of their rails and a shield rail on its ring's net between each gate rail and its drain rail (``doc/primitives.rst``, diff_pair), and its rows put their source bus next to the gate buses of the row below. The ports ``inp``, ``inn``, ``outp``, ``outn``, ``cmsp``, ``cmsn``, ``vocm`` and ``en`` are labelled on met3 where their wires meet the lower edge, at mirrored places for each pair (``inp`` at -2.4 um, ``outp`` at -13.6 um between the input pair and the CMFB pair, ``cmsp`` at -24 um), ``vdd`` and ``vss`` on their straps, and every inner net at the end of its first rail, which covers the nets that the benches give node hints.

The first net of each differential pair is routed left of the axis, and the second is drawn as its mirror image. A cell on the axis whose rails straddle it by half a track sits half a track left, so the second net's pin lies one track off the image and a jog of one track joins it. The nets routed after the pairs pay a cost for every step within two tracks of a pair's wire on any layer, so that both nets of a pair see the same neighbours. The committed pin list ``views/pins/fdota.json`` gives every net's length on each layer.

.. list-table:: Top-level wiring of the differential pairs (um, from ``views/pins/fdota.json`` on commit 4088684)
   :header-rows: 1

   * - net
     - met2
     - met3
     - met4
     - vias
   * - x1
     - 75.2
     - 96.0
     - 79.2
     - 13
   * - x2
     - 75.2
     - 97.6
     - 79.2
     - 13
   * - za, zb
     - 17.6
     - 88.0
     - 0.8
     - 3
   * - outp, outn
     - 88.0
     - 155.2
     - 58.4
     - 8
   * - inp, inn
     - 0
     - 1.6
     - 0
     - 0
   * - cmsp, cmsn
     - 0
     - 1.6
     - 23.2
     - 2
   * - t1a
     - 27.2
     - 52.8
     - 0
     - 4
   * - t2a
     - 27.2
     - 53.6
     - 0
     - 4
   * - t1b
     - 25.6
     - 53.6
     - 0
     - 4
   * - t2b
     - 25.6
     - 54.4
     - 0
     - 4

Every gap beside a band that holds a p-tap cell holds a band of n-tap 0.6 um wide in its own n-well and tied to ``vdd``, across the width of the cell, which in the present floorplan is every gap. A met1 spine at either edge ties the bands to the lowest ``vdd`` strap. The bands exist for the extraction. Magic's resistance extraction joins two runs of p-tap that face each other across open substrate contact by contact, each link at one licon's resistance (585 ohm) whatever the distance up to about 20 um, so without such bands the rings and NMOS bodies of the first drawing became one sheet on ``vss``, whose reduction by ``signoff`` left 45,680 pieces among 944 nodes. With the bands between the two bands of p-tap cells that drawing held 8,365 pieces (commit a2d8ada), and pm_diff moved by 0.01 deg. Inside a band that holds a p-tap cell, n-well fences on ``vdd`` of the same build part every two neighbours, one upright between each two columns from the band below to the band above and one across each stack between its cells. The input band and the band of ``res_rz`` have such fences. ``tests/test_fdota_layout.py`` holds every gap beside a band of p-tap cells and every gap between neighbours in those two bands closed by n-well.

Input coupling
~~~~~~~~~~~~~~

No input runs beside a net that moves with the outputs (``outp``, ``outn``, ``x1``, ``x2``, ``za``, ``zb``, ``t1a``, ``t2a``, ``t1b``, ``t2b``, ``cmsp``, ``cmsn``) without a free track between them, which ``tests/test_fdota_layout.py`` holds on the routing grid. ``make check-coupling`` (part of ``make test``) runs ``python -m guidra.checks.coupling fdota`` on the extractions of ``make check-symmetry``. For each input and each of those nets it prints the extracted coupling, the part of it that lies inside the instances' own extractions between the pins on those two nets, and the rest, which the top level adds. The top level may add at most 2 fF to any of them. The table is from that command on commit a65b06d, with every coupling that is not zero to two places.

.. list-table::
   :header-rows: 1

   * - input, net
     - in all (fF)
     - inside the instances (fF)
     - added by the top level (fF)
   * - ``inp``, ``x1``
     - 2.76
     - 2.76
     - 0.00
   * - ``inp``, ``x2``
     - 0.47
     - 0.47
     - 0.00
   * - ``inp``, ``outp``
     - 0.01
     - 0.00
     - 0.01
   * - ``inp``, ``outn``
     - 0.01
     - 0.00
     - 0.01
   * - ``inn``, ``x2``
     - 2.79
     - 2.77
     - 0.02
   * - ``inn``, ``x1``
     - 0.53
     - 0.48
     - 0.06
   * - ``inn``, ``t1a`` and ``t2a``
     - 0.04
     - 0.00
     - 0.04
   * - every other pair
     - 0.00
     - 0.00
     - 0.00

Two couplings exceed 2 fF in all, and both lie inside ``pair_nlvt_in``. Its extraction alone gave 3.02 fF between ``ga`` and ``da``, four capacitors of 0.755 fF, one for each A finger, between the finger's gate and its own drain contacts as the kit's Magic generator draws them (the drain's li and met1 stripe run 0.06 um from the 8 um poly edge). The shield rails took that coupling from 5.04 fF to 3.02 fF, and the second source bus of each row to 2.76 fF (``doc/primitives.rst``, Common-centroid pair), and a smaller figure needs a narrower gate or a device body with its drain contacts set back, so it is open in ``signoff/pending`` as ``open:input_coupling_in_pair``. The first drawing coupled 24.9 fF from ``inp`` to ``outp`` and 21.9 fF to ``t1a``, on met3 wires side by side over 251 and 234 um (Design review of the plan, fourth round, F1).

fdota_g10
~~~~~~~~~

``fdota_g10`` is drawn by ``guidra/blocks/fdota_g10_layout.py``. It places ``fdota`` above ``fdota_rnet``, both as instances of their own cells on one axis. The array is turned upside down, so that the ends of R2 face the amplifier's port wires at its lower edge and the ends of R1 lie at the lower edge of the block. The layout check judges every primitive inside ``fdota`` and the array inside ``fdota_g10`` as it judges the lone cells.

.. image:: pictures/fdota_g10.png
   :width: 40 %

The wires of each pair are exact mirror images about the axis, on the same layers and of the same lengths. R2's ends rise on met3 beside the axis to an output row 8 um above the array and run along it on met2, past the amplifier's ``outp`` and ``cmsp`` wires, which ``fdota_g10`` ties together, to the side of the block, where ``outp`` and ``outn`` are labelled. The inputs leave the array's side rails at 150 um, climb outside its ring, run on met2 along an input row 4 um below the output row and rise on met3 across the output row to ``inp`` and ``inn`` of ``fdota``. Each input runs 4 um from its own side's output row over 35 um and crosses it once at right angles, which gives 1.06 fF from ``inp`` to ``outp`` and 0.98 fF from ``inn`` to ``outn`` in the extracted ``fdota_g10`` (``signoff extract signoff/fdota.toml fdota_g10`` and ``python -m guidra.checks.capacitance fdota_g10 --couplings inp,inn`` on commit ca7c4ef). R1's ends drop straight to the lower edge, where ``vip`` and ``vin`` are labelled, and ``vocm`` and ``en`` come down beside the array, 24 um outside it, to the same edge. No top-level wire crosses a resistor body. The array's ring is tied at 20 um either side of the axis to a met5 ``vss`` strap that runs over its upper ring side, and the strap joins ``fdota``'s ``vss`` straps at both edges of the block. ``vdd`` is labelled on ``fdota``'s lowest ``vdd`` strap. The block covers 71,787 um2 (``fdota_g10.area_um2`` of ``signoff run signoff/fdota.toml`` on commit c3d3fbc), of which ``fdota`` is 42,912 um2 and ``fdota_rnet`` 11,666 um2.

.. list-table:: Top-level wiring of fdota_g10 (um, from ``views/pins/fdota_g10.json`` on commit 4088684)
   :header-rows: 1

   * - net
     - met2
     - met3
     - vias
   * - outp, outn
     - 81.9
     - 15.5
     - 3
   * - inp, inn
     - 35.2
     - 26.0
     - 2
   * - vip, vin
     - 0
     - 5.3
     - 0
   * - vocm, en
     - 0
     - 173.9
     - 0

Extraction
~~~~~~~~~~

``signoff/fdota.toml`` lists the layouts of ``fdota`` and ``fdota_g10`` with "rc" parasitics and ``fdota_rnet`` with "c". The open-loop and both loop benches use the extracted ``fdota`` with the extracted ``fdota_rnet``, and every other bench the extracted ``fdota_g10``, which is flat, so the array's wires carry resistance there too. The extracted ``fdota`` holds 9,498 resistor pieces, 5,790 of them on ``vss`` and 2,317 on ``vdd``, and ``fdota_g10`` 10,037 (``signoff extract signoff/fdota.toml fdota fdota_g10`` on commit a65b06d). With the ``vdd`` spines beside the outermost taps instead of at the cell's edges (commit ec22e08) it held 9,053, 5,790 and 1,872. With n-well bands in every gap and fences in the ``res_rz`` band too, and before the cells were restacked for matched neighbours (commit 69b842c), it held 7,940, 4,600 and 1,937, and ``fdota_g10`` 8,259. With bands only between the two bands of p-tap cells and fences only in the input band (commit 54a00a3) the same floorplan gave 8,417 and 9,122, of which 4,868 and 2,146 on the supplies of ``fdota``. Without the fences between the cells of the input band (Layout) it gave 11,158 and 16,481 (commit 4088684), and the first floorplan with its bands 8,365 and 10,755. The pieces left lie almost all inside the cells' own rings, and each cell's own extraction holds as many (Supply pieces).

On the layout of commit 8bc6c80, ngspice's default sparse solver took 7 min 56 s for the three benches at tt, with klu they took 38 s, and both printed the same figures to every digit (69.87 dB, 80.353 deg and 86.526 deg), so the three decks select klu. On the schematic at every corner klu gives the figures of the table in Specification on the schematic to every digit shown.

The table gives the extracted capacitance of the nets of the pairs and of every net that the benches hint, from ``signoff extract signoff/fdota.toml fdota`` and ``python -m guidra.checks.capacitance fdota --nets ...`` on commit c3d3fbc. The primitives' own figure is the sum over the net's pins of each instance's own extraction (``signoff extract signoff/primitives.toml``), and the difference is the part the top level adds, its wires and the coupling between instances.

.. list-table::
   :header-rows: 1

   * - net
     - extracted in fdota (fF)
     - primitives' own (fF)
     - added by the top level (fF)
   * - x1
     - 102.3
     - 72.2
     - 30.1
   * - x2
     - 104.5
     - 74.2
     - 30.4
   * - za
     - 162.6
     - 148.1
     - 14.5
   * - zb
     - 162.6
     - 148.2
     - 14.4
   * - outp
     - 283.2
     - 239.4
     - 43.8
   * - outn
     - 281.1
     - 238.3
     - 42.8
   * - inp
     - 17.7
     - 17.2
     - 0.5
   * - inn
     - 19.1
     - 18.4
     - 0.6
   * - cmsp
     - 11.9
     - 8.4
     - 3.5
   * - cmsn
     - 11.4
     - 8.4
     - 3.0
   * - nb
     - 94.7
     - 47.5
     - 47.2
   * - nref
     - 191.6
     - 153.6
     - 37.9
   * - vcn
     - 123.8
     - 85.5
     - 38.3
   * - tail
     - 94.8
     - 80.4
     - 14.5
   * - pbias
     - 135.3
     - 90.9
     - 44.4
   * - ns
     - 132.5
     - 72.4
     - 60.1
   * - nv
     - 111.3
     - 65.3
     - 46.0
   * - vcp
     - 141.2
     - 95.8
     - 45.4
   * - start
     - 39.4
     - 17.4
     - 22.0

The table below gives the gain and loop rows on the schematic, with only ``fdota_rnet`` extracted (the schematic ``fdota`` inside the extracted array), and with both extracted. The schematic figures are ``signoff sim signoff/fdota.toml openloop loopdiff loopcm --schematic --samples 0`` on commit 4088684, whose schematic equals that of c3d3fbc. The middle column is ``signoff sim signoff/fdota.toml loopdiff --schematic --samples 0 -D netlists=build/mixed``, where ``build/mixed`` holds the schematic ``fdota`` and ``fdota_g10`` beside the extracted ``fdota_rnet``, on the same commit. The extracted figures are ``signoff run signoff/fdota.toml`` on commit c3d3fbc. Every row is met at every corner after extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - dc_gain schematic (dB)
     - dc_gain extracted (dB)
     - pm_diff schematic (deg)
     - pm_diff with the extracted fdota_rnet (deg)
     - pm_diff extracted (deg)
     - pm_cm schematic (deg)
     - pm_cm extracted (deg)
   * - tt
     - 69.88
     - 69.87
     - 82.56
     - 80.76
     - 80.66
     - 85.54
     - 85.86
   * - ss_cold_low
     - 68.99
     - 68.96
     - 83.45
     - 81.94
     - 81.85
     - 86.46
     - 86.73
   * - ss_hot_low
     - 69.55
     - 69.51
     - 83.23
     - 81.69
     - 81.58
     - 86.17
     - 86.42
   * - ss_hot_high_rlo
     - 70.35
     - 70.31
     - 81.94
     - 79.86
     - 79.76
     - 84.76
     - 85.16
   * - ff_hot_low
     - 67.02
     - 67.04
     - 81.37
     - 79.34
     - 79.19
     - 83.77
     - 84.12
   * - ff_hot_high
     - 67.89
     - 67.92
     - 81.37
     - 79.26
     - 79.14
     - 83.93
     - 84.32
   * - ff_cold_high_rhi
     - 70.32
     - 70.34
     - 83.09
     - 81.45
     - 81.38
     - 86.35
     - 86.65
   * - sf_cold_low
     - 68.60
     - 68.59
     - 83.03
     - 81.31
     - 81.24
     - 85.95
     - 86.28
   * - sf_hot_high
     - 70.58
     - 70.57
     - 82.76
     - 80.94
     - 80.86
     - 85.77
     - 86.12
   * - fs_cold_high
     - 70.12
     - 70.11
     - 82.32
     - 80.46
     - 80.36
     - 85.46
     - 85.78
   * - fs_hot_low
     - 65.18
     - 65.17
     - 82.06
     - 80.29
     - 80.15
     - 84.74
     - 85.01

The DC gain moves by at most 0.04 dB and the common-mode margin rises by 0.25 to 0.40 deg. The differential margin falls by 1.60 to 2.23 deg in all. Of that, 1.52 to 2.10 deg is ``fdota_rnet``'s own capacitance, which the first column against the second shows alone, and the extracted ``fdota`` takes 0.07 to 0.16 deg more (0.10 deg at tt, against at most 1 deg). The array's own extraction puts 40.7 and 44.0 fF on its summing nodes, which sit at 45.5 kohm (``python -m guidra.checks.capacitance fdota_rnet`` on commit c3d3fbc). The first floorplan lost 3.3 to 4.7 deg, which this section then charged to ``fdota``'s layout. 1.8 deg of that, as here, was the array's, and most of the rest came from its inputs, which ran beside ``outp`` and ``t1a`` for some 250 um (Input coupling). That layout gave 78.59 deg at tt, and a copy of its extracted netlist with only the inputs' four couplings to ``outp`` and ``t1a`` moved to ``vss`` gave 80.05 deg (Design review of the plan, fourth round, F1). The cause of the loss that was open as ``open:pm_diff_rail_order`` is therefore the inputs' coupling and the array, not the tail mirror's rail order.

The fault ``quarter_comp_cap`` is caught at every corner on the extracted ``fdota``, with 48.40 to 58.96 deg against at least 60 and the loop crossing over at 0.83 to 1.48 MHz (the fault's run in ``signoff run`` on commit c3d3fbc). Its layout has a narrower ``cap_cc``, so the block is 151.3 um wide. The first version of this floorplan placed supply taps where that narrower block's ``vdd`` straps had already ended, which shorted ``vdd`` to ``vss`` in the fault's layout only, so the taps now stay inside their strap (commit c3d3fbc). ``drop_pair_finger`` leaves the first A finger of the input pair out of its layout only, and ``signoff run`` catches it in lvs: ``xpair_in/xma_r0_c1 is nfet_01v8_lvt W=32 L=2 in the schematic and W=24 L=2 in the layout``.

Supply pieces
~~~~~~~~~~~~~

Most resistor pieces of the extracted ``fdota`` lie on ``vss`` and ``vdd`` inside the rings of the cells, and each cell's own extraction (``signoff extract signoff/primitives.toml``, with "rc" for the arrays) holds about as many. On commit 69b842c the cells of ``fdota`` held 2,175 pieces on the nets that ``fdota`` joins to ``vss`` in the MOS cells, 899 in ``cap_cc`` and 582 in the resistor arrays, against 4,600 on ``vss`` in ``fdota``, and 2,348 on the nets joined to ``vdd``, against 1,937. ``mirror_n_tail`` alone held 957 pieces on its ring among 91 nodes. The tap strip between the tiers of ``mirror_n_tail`` and the source buses added for matched neighbours (doc/primitives.rst, Cascode mirror) put more tap contacts and terminals in the rings, and the whole extraction of ``mirror_n_tail`` grew from 1,902 to 2,504 pieces (commit ec22e08), which takes the ``vss`` of ``fdota`` to 5,790.

Magic takes the substrate inside a p-tap ring for one tile. It reduces the tile to a chain along its long side with a node at every tap contact of both long sides of the ring, each tied to its contact at one licon's resistance (585 ohm), and it ties the body of every device to the nearest node of the chain (5.7 ohm for a body 6.7 um from the ring in ``pair_nlvt_cm``). With the tap, li and met1 of the ring beside it the chain is a ladder on which every body, every source on the supply and every terminal of a dummy is a node that ``signoff`` must keep. Its reduction therefore leaves every two such nodes of a ring joined, through pieces that grow with their distance along the ladder, and those far apart are over 1 Mohm. A cell with more devices on the supply in one ring holds more pieces, and no drawing of the ring that keeps its contacts and its dummies changes this.

The time of a run is set by the supply nodes rather than by the pieces. The loop_diff deck at tt of CI on commit 54a00a3, run three times one after the other on one core with ``ngspice -b``, took 7.4 to 8.5 s, and 7.8 to 8.5 s with the present ``fdota`` in its place. Without its 1,272 supply pieces over 1 Mohm, or without the 3,907 over 10 kohm, it took 6.4 to 9.2 s in two further runs each, within the spread of the unchanged deck in the same runs (7.0 to 8.9 s), and printed the same pm_diff. With every piece of each supply merged into one node it took 4.1 to 5.0 s, and pm_diff moved by 0.011 deg.

Rows of fdota_g10 after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row held on ``fdota_g10`` runs on its extracted netlist in ``signoff run signoff/fdota.toml``, and on commit c3d3fbc every binding row was met at every corner there (SIGNOFF PASS for the configuration, with the four faults caught). Each cell of the first table gives the schematic figure and then the extracted one. The schematic figures are ``signoff sim signoff/fdota.toml supply startup fullscale powerdown noise --schematic --samples 0`` with the eleven corners and ``signoff sim signoff/fdota.toml offset cmrr psrr residual --schematic --samples 40 --corner tt`` on commit 4088684, whose design equals that of c3d3fbc. The extracted figures are the ``signoff run`` on commit c3d3fbc. The noise row now has a figure at ss_cold_low on the extracted netlist too. These figures leave out the resistor bodies' drift. The supply current and the start-up time with the drift at the hot and cold corners are in the table under Resistor drift.

.. list-table:: Rows of fdota_g10 on the schematic and on the extracted netlist, each corner
   :header-rows: 1

   * - corner
     - supply (uA)
     - start-up (us)
     - full-scale gain error (%)
     - full-scale common mode (mV)
     - power-down (nA)
     - noise (nV/rtHz)
   * - tt
     - 31.45, 31.38
     - 5.551, 5.893
     - 0.373, 0.393
     - 2.17, 2.80
     - 0.523, 0.523
     - 71.75, 71.79
   * - ss_cold_low
     - 22.86, 22.82
     - 7.032, 7.556
     - 0.409, 0.427
     - 1.13, 0.68
     - 0.0817, 0.0817
     - 70.18, 70.23
   * - ss_hot_low
     - 28.83, 28.77
     - 6.914, 7.379
     - 0.385, 0.403
     - 1.50, 1.02
     - 1.29, 1.32
     - 82.35, 82.41
   * - ss_hot_high_rlo
     - 43.21, 43.10
     - 4.364, 4.643
     - 0.358, 0.382
     - 1.99, 2.75
     - 1.82, 1.88
     - 74.64, 74.70
   * - ff_hot_low
     - 41.07, 40.99
     - 4.199, 4.474
     - 0.519, 0.541
     - 4.22, 3.45
     - 43.4, 42.5
     - 74.00, 74.04
   * - ff_hot_high
     - 44.09, 44.00
     - 4.301, 4.559
     - 0.474, 0.496
     - 1.48, 0.64
     - 65.5, 63.4
     - 73.48, 73.52
   * - ff_cold_high_rhi
     - 26.01, 25.96
     - 7.067, 7.469
     - 0.358, 0.374
     - 2.72, 3.37
     - 0.425, 0.405
     - 68.17, 68.20
   * - sf_cold_low
     - 26.54, 26.49
     - 5.598, 6.091
     - 0.428, 0.448
     - 1.35, 1.97
     - 0.0836, 0.0836
     - 67.55, 67.59
   * - sf_hot_high
     - 36.08, 36.01
     - 5.635, 5.995
     - 0.348, 0.368
     - 2.00, 2.67
     - 2.16, 2.16
     - 78.38, 78.43
   * - fs_cold_high
     - 30.22, 30.16
     - 5.586, 5.906
     - 0.367, 0.388
     - 2.82, 3.48
     - 0.446, 0.446
     - 65.15, 65.20
   * - fs_hot_low
     - 34.54, 34.47
     - 5.379, 5.714
     - 0.644, 0.664
     - 10.70, 10.11
     - 91.3, 91.3
     - 77.33, 77.38

.. list-table:: Mismatch rows of fdota_g10 at tt, 40 samples, schematic and extracted
   :header-rows: 1

   * - row
     - schematic
     - extracted
   * - offset sigma (mV)
     - 1.329
     - 1.419
   * - CMRR (dB), worst, mean and sigma
     - 65.37, 77.30, 8.60
     - 64.34, 76.37, 6.52
   * - PSRR (dB), worst, mean and sigma
     - 70.54, 83.13, 8.77
     - 70.62, 82.69, 7.64
   * - residual (uV), worst, mean and sigma
     - 536.8, 192.1, 140.6
     - 604.3, 191.9, 128.9

The supply current falls by 0.16 to 0.26 %, the power-down current moves by at most 4.7 % of figures under 100 nA, and the noise by at most 0.08 %. The mismatch rows are compared by their sigma and worst sample, because extraction renumbers the devices and the same seed then draws differently. The offset sigma rises by 6.8 %, inside the spread of a sigma taken from 40 samples (about 1/sqrt(78), 11 %). The means of CMRR and PSRR agree within 1 dB and that of the residual within 0.1 % between the two netlists, their sigmas are 11 to 24 % lower on the extracted one, and the worst samples move by about 1 dB in CMRR and PSRR and by 13 % in the residual, one sample of that spread. Against the first floorplan (commit 4e1161d) the worst residual rose from 531.8 to 604.3 uV, while the schematic run of the same commits fell from 579.5 to 536.8 uV, because the redrawn cells (the two-row tail mirror, the four units of ``res_cmdeg`` and the two ``res_rz`` cells) renumber the devices that the seed draws for, so no margin is lost beyond the draw. The offset sigma rose from 1.366 to 1.419 mV for the same reason (1.281 to 1.329 mV on the schematic).

Four changes are beyond 5 % or not traced, so they stand in ``signoff/pending`` as ``open:extraction_changes``. The fourth is in the loop table above: pm_cm rises by 0.25 to 0.40 deg on extraction, where the first floorplan gave 0.8 to 1.1 deg, so its worst figure fell from 84.79 to 84.12 deg, which was not traced. The start-up time grows by 5.7 to 8.8 % (5.551 to 5.893 us at tt, 7.553 us at ss_cold_low against at most 20). On the first floorplan it grew by 7.3 to 11.6 %, and a schematic bench at tt with that floorplan's 2.362 pF on each output gave 5.539 us (a hand run of the deck that ``signoff sim`` left on commit 6f3b854), so the output load is not the cause. The full-scale gain error grows by 0.017 to 0.024 points, and the full-scale common mode moves by at most 0.84 mV either way on figures of 0.6 to 10.7 mV against at most 20. Both are DC figures, which capacitance does not move, so they come from the extracted resistance. A gain error 0.02 points higher is a ratio R2/R1 lower by 2e-4, which about 10 ohm in series with each R1 (51 kohm) would give, but that wiring was not traced.

Routing symmetry
~~~~~~~~~~~~~~~~

``make check-symmetry`` (part of ``make test``) extracts ``fdota``, ``fdota_g10``, the cells of their instances and the other primitives with matched ports with ``signoff extract``, and runs ``python -m guidra.checks.symmetry`` on all of them. For each differential pair of nets of a block it takes the net's extracted total less what the instances' own extractions give on the same pins, which is the wiring the top level adds, and the two nets of a pair may differ by at most 3 % of the larger or 2 fF, whichever is larger. In ``fdota_g10`` the instances are ``fdota`` and ``fdota_rnet``, and an inner net of ``fdota`` (``xamp_x1``) is held against that net in ``fdota``'s own extraction. The instances' own figures are given beside it. ``inp`` and ``inn`` of ``fdota_g10`` differ by 2.3 fF inside ``fdota`` and ``fdota_rnet`` together, of which 1.3 fF lies in ``pair_nlvt_in`` and the rest in the array, whose two side rails meet its buses on different tracks. The tables are from ``make check-symmetry`` on commit c3259c7.

Each pair is also held neighbour by neighbour, with the same bound. The coupling of one net to every other net is held against that of its partner to the image of that net, which is the other net of a listed pair (``x1`` to ``outp`` against ``x2`` to ``outn``) and otherwise the net itself. Only nets that a pin list names are compared by name (ports, the nets of a block's wiring and instances, and named inner nets such as ``xrow_p_right_charge_1``). Magic names every other net by its place, and such a net has no image, so these are summed into one neighbour, ``unnamed nets``. In ``fdota`` and ``fdota_g10`` the couplings are the whole cell's, inside the instances too, because a pair is matched only if it sees the same neighbours wherever its pieces lie. Each primitive with matched ports is held on its own extraction, with the pairs read from its pin list: ``da`` and ``db``, ``ga`` and ``gb`` and split sources of a differential pair, the ``mirrored`` outputs of a mirror, the A and B ports of a cap array, and the ends of the branches that a resistor array's ``mirrored`` list pairs. ``ns`` and ``nv`` are not a pair of ``fdota``, because the CMFB pairs' gates differ by design. As ``ref`` and ``diode`` of ``mirror_p_cmfb`` their buses are stacked with the same neighbours (``tests/test_cascode_mirror.py``), but they are not held neighbour by neighbour, because ``ref`` is also the gate of the output units and couples 2.1 fF more to ``s`` and 4.0 fF more to ``b`` (doc/primitives.rst, Cascode mirror).

On commit c3259c7 every pair passes. The widest gaps are 1.78 fF (``za`` and ``zb`` to ``vss``), 1.74 fF (``x1`` and ``x2`` to ``vdd``) and 1.69 fF (``outp`` and ``outn`` of ``fdota_g10`` to ``vocm``), all from the top level's wiring. On commit 54a00a3, before the mirrors, the shielded pair and the resistor arrays were stacked for it, the comparison failed 22 items with a block's couplings taken as the top level's share, from 14.4 fF (``outp`` beside ``t2b`` in ``mirror_n_tail``) down to 2.3 fF. The router keeps a net that belongs to no pair off the tracks beside a paired net on the same layer. Without that rule an extraction of the restacked cells (a working copy, not committed) gave 2.98 fF of top-level coupling from ``vcp`` to ``outn`` against 0.70 fF to ``outp``, from ``vcp`` running beside ``outn`` on met4.

At ``outp`` and ``outn`` of ``fdota_g10``, whose wires run free of other nets, ``tests/test_symmetry.py`` holds the added figure against a hand sum of each wire's area and fringe capacitance from the kit's Magic extraction rules (0.4 um wide, 17.5 aF/um2 and 37.76 aF/um on met2, 12.37 and 40.99 on met3, 8.42 and 36.68 on met4) within a factor of 1.5. For 81.9 um of met2 and 15.5 um of met3 the sum gives 8.11 fF against 9.88 and 9.24 fF extracted. The wires of ``fdota`` itself now run beside other nets over most of their length, so the sum without the neighbours falls short there, by a factor of 1.46 at ``x1`` (20.6 fF against 30.1 fF) and 1.74 at ``outp`` (25.2 fF against 43.8 fF).

.. list-table:: Routing symmetry of fdota (fF)
   :header-rows: 1

   * - pair
     - instances' own
     - added by the top level
     - apart
     - bound
   * - inp, inn
     - 17.43, 18.70
     - 0.55, 0.61
     - 0.07
     - 2.00
   * - x1, x2
     - 74.63, 75.24
     - 30.63, 30.50
     - 0.13
     - 2.00
   * - za, zb
     - 148.14, 148.17
     - 14.69, 14.59
     - 0.10
     - 2.00
   * - outp, outn
     - 249.01, 247.74
     - 43.11, 43.41
     - 0.30
     - 2.00
   * - cmsp, cmsn
     - 8.38, 8.38
     - 3.45, 3.06
     - 0.39
     - 2.00
   * - t1a, t2a
     - 59.21, 60.04
     - 17.26, 17.52
     - 0.25
     - 2.00
   * - t1b, t2b
     - 58.70, 59.11
     - 18.88, 19.30
     - 0.42
     - 2.00

.. list-table:: Routing symmetry of fdota_g10 (fF)
   :header-rows: 1

   * - pair
     - instances' own
     - added by the top level
     - apart
     - bound
   * - vip, vin
     - 15.40, 15.56
     - 0.98, 0.98
     - 0.00
     - 2.00
   * - inp, inn
     - 62.90, 65.16
     - 5.53, 5.59
     - 0.07
     - 2.00
   * - outp, outn
     - 318.48, 316.99
     - 9.53, 9.35
     - 0.18
     - 2.00
   * - xamp_x1, xamp_x2
     - 105.26, 105.75
     - 0.00, 0.00
     - 0.00
     - 2.00
   * - xamp_za, xamp_zb
     - 162.82, 162.76
     - 0.00, 0.00
     - 0.00
     - 2.00
   * - xamp_t1a, xamp_t2a
     - 76.47, 77.56
     - 0.00, 0.00
     - 0.00
     - 2.00
   * - xamp_t1b, xamp_t2b
     - 77.59, 78.41
     - 0.00, 0.00
     - 0.00
     - 2.00

Antenna check
~~~~~~~~~~~~~

``make check-antenna`` (part of ``make test``) runs ``python -m guidra.checks.antenna`` on ``fdota`` and ``fdota_g10``, which extracts each cell in Magic under the kit's ``sky130A.magicrc`` and runs ``antennacheck`` with the ``antenna`` rules of ``sky130A.tech``. In their partial model a gate net that reaches no diffusion may carry at most 400 times its gate area in the sidewall of any one of met1 to met5, and 75 times in li. Neither cell has a violation on the first floorplan (commit a0ee276) or on the present one (``make check-antenna`` on commit c3d3fbc, 35 s for both cells with the views built). ``tests/test_antenna_check.py`` joins a 500 um met4 wire to the gate of ``invert_n`` in a copy of ``fdota``, and the check rejects it with a ratio of 859.637 on ``en`` (commit b45242f).

Two parts of the kit's rules have no effect in Magic's check, so they are not judged. A gate net that also reaches diffusion gets the diode ratio (400 plus 2200 per um2 of diffusion), but Magic counts that area in its internal units, so in practice such a net is never flagged, and the kit's tech file itself says that diode checks are not modelled. The ``poly sidewall 50`` rule is never applied, because Magic's loop starts above the gate's own plane.

Stretch rows
------------

The stretch rows are printed and gate nothing. Every one of them is met on the schematic, in the runs on commits 5badc70 (noise and power-down, at every corner) and 4451544 (CMRR, PSRR and residual, 40 samples at tt) named under Specification on the schematic.

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
     - limit
   * - cmrr_500hz
     - 65.48 dB
     - tt, sample 18 of 40
     - at least 60 dB in each sample
   * - psrr_500hz
     - 71.25 dB
     - tt, sample 18 of 40
     - at least 60 dB in each sample
   * - residual_500hz
     - 529 uV
     - tt, sample 18 of 40
     - at most 1000 uV in each sample
   * - noise_1khz
     - 82.3 nV/rtHz
     - ss_hot_low
     - at most 100 nV/rtHz
   * - powerdown_current
     - 91.3 nA
     - fs_hot_low
     - at most 100 nA

The CMRR bench drives the input difference and then the input common mode at 500 Hz and takes the ratio of the two differential output gains. The residual bench reproduces the balancing test of the paper (section V): after power-up it applies a 100 mV, 500 Hz tone to both inputs for one period at a 2 us step and takes the 500 Hz component of the differential output by a discrete Fourier sum. A 100 mV tone at a closed-loop CMRR of C dB leaves 100 mV x 10 / 10^(C/20), so 1 mV is the same 60 dB. The worst CMRR sample lies close to what the resistor array alone gives at its own worst sample (0.546 % common-mode to differential gain in ``fdota_rnet`` is 65.3 dB at a gain of 10), so the amplifier's own mismatch adds little. The power-down current is leakage with ``en`` low, highest at fs_hot_low among the eleven corners, and over 100 nA at fs, 80 C, 1.98 V, which no corner holds (Crossings).

The Fourier sum runs over exactly one period, the 1000 points from the start of the tone, and the bench prints the number of periods in its window (``window_periods``). Until commit c0a9cbc the window of two periods held 2001 points, so its last point repeated the first and about 1/1000 of the output offset leaked into the sum. That was the floor of about 20 uV that the residual bench showed before. ``tests/test_residual_cmrr.py`` checks that the window holds whole periods and holds the figure of two samples within 5 % of a sine fitted by least squares, with an offset and a drift, over the last three quarters of the period in the same run, and within 1 dB of the CMRR bench. In the run on commit c0a9cbc all 40 samples at tt agreed with the CMRR bench within 0.06 dB, and in the run on commit 4451544 within 0.093 dB.

.. list-table:: Residual against the CMRR bench and a fitted sine, tt, commit c0a9cbc
   :header-rows: 1

   * - sample
     - residual (uV)
     - from the CMRR (uV)
     - fitted sine (uV)
     - 2001-point window (uV)
   * - 1
     - 25.09
     - 25.24 (91.96 dB)
     - 24.97
     - 25.65
   * - 2
     - 123.36
     - 123.9 (78.13 dB)
     - 123.38
     - 123.39

The netlists of commit 4451544 draw these samples afresh. Samples 1 and 2 read 238.0 and 35.58 uV there, against 238.5 and 35.67 uV from the CMRR bench (72.45 and 88.95 dB) and 237.9 and 35.65 uV from the fitted sine.

Resistor noise
~~~~~~~~~~~~~~

ngspice gives the kit's ``res_xhigh_po`` body no thermal noise, because the body is a resistor whose value is an expression of its own voltage. The noise bench therefore puts it back. ``guidra/bench/noise.py`` reads the netlist that ``signoff`` hands it, measures every unit alone at the corner with 1 mV across it, and places a noise current of 4kT/R across each unit whose two ends are apart, at the corner's temperature. That covers all 32 units of ``fdota_g10``: R1 and R2, the CMFB degeneration, Rz, R_B and the VOCM divider. The current comes from a plain resistor of the same value whose own noise current is copied across the unit, so it carries no DC or signal current. The kit's head resistors already carry noise, so they are counted twice. By hand that is under 1 % of the noise power of any unit, the most being 2 x 92 ohm of heads on the 20.3 kohm body of an Rz unit. The bench drives the input difference from one source, refers the differential output noise to it, and prints the density with the bodies (``vn_nv``, the row's figure) and without them (``vn_devices_nv``).

.. list-table:: Input-referred noise at 1 kHz (nV/rtHz), ``signoff sim signoff/fdota.toml noise --schematic`` on commit c0a9cbc, and the same to the digits shown on commit 5badc70
   :header-rows: 1

   * - corner
     - with the bodies
     - devices only
     - bodies alone
   * - tt
     - 71.7
     - 57.3
     - 43.1
   * - ss_cold_low
     - 70.2
     - 55.9
     - 42.5
   * - ss_hot_low
     - 82.3
     - 65.3
     - 50.2
   * - ss_hot_high_rlo
     - 74.6
     - 60.9
     - 43.1
   * - ff_hot_low
     - 74.0
     - 60.1
     - 43.1
   * - ff_hot_high
     - 73.5
     - 59.5
     - 43.1
   * - ff_cold_high_rhi
     - 68.2
     - 53.3
     - 42.5
   * - sf_cold_low
     - 67.6
     - 54.7
     - 39.6
   * - sf_hot_high
     - 78.4
     - 62.9
     - 46.8
   * - fs_cold_high
     - 65.2
     - 51.7
     - 39.6
   * - fs_hot_low
     - 77.3
     - 61.6
     - 46.8

The figure without the bodies is the one this row printed until commit c0a9cbc (65.3 nV/rtHz at worst). At tt the bench gives 71.7 nV/rtHz against a hand sum of 71.7, which adds the 57.3 nV/rtHz of the devices to the 43.0 nV/rtHz of R1 and R2 from ``guidra.sizing.resistor_noise``, so the other 18 units add little. ``tests/test_noise_bench.py`` holds the figure at tt within 10 % of that hand sum and the bodies' share within 5 % of the hand figure for R1 and R2, holds the bodies' share at ss_hot_low against tt by the ratio of 4kTR (15 % more R at 353 K against 300 K), and holds one unit with its noise current against 4kT/R at 80 C within 1 %.

Hand budget
-----------

``guidra/sizing.py`` recomputes the budget from the kit's constants, which are listed at its top with their sources, and ``tests/test_sizing.py`` holds each figure against the schematic within the stated factor. The hand resistors carry the drift of the kit's body card, so at the hot and cold corners the supply current is held against the drift stand-in (Resistor drift) instead of the plain schematic. The hand figures are ``python -m guidra.sizing`` on commit 84353d6, and the simulated figures come from the runs named above.

.. list-table::
   :header-rows: 1

   * - figure (tt)
     - hand
     - schematic
     - held within
   * - supply current
     - 31.7 uA
     - 31.4 uA
     - factor 1.3, at every corner
   * - open-loop gain, loaded by ``fdota_rnet``
     - 70.4 dB
     - 69.9 dB
     - 3 dB
   * - differential crossover
     - 0.337 MHz
     - 0.338 MHz
     - factor 1.3
   * - differential phase margin
     - 75.1 deg
     - 82.6 deg
     - 10 deg
   * - offset sigma
     - 1.30 mV
     - 1.33 mV
     - factor 1.3
   * - start-up time
     - 4.4 us
     - 5.6 us
     - factor 1.5
   * - CMFB authority
     - 30 % needed
     - 50 % drawn
     - drawn at least needed
   * - resistor noise of R1 and R2
     - 43.0 nV/rtHz
     - 43.1 nV/rtHz, all 32 units (noise bench)
     - 5 %

The hand gain multiplies the first stage (gm1 over the pair's output conductance, 40.8 dB) by the second (gm6 over its output conductance and the 561 kohm of R1 and R2, 29.6 dB). The open-loop bench takes the gain as the loop gain over the measured feedback factor (1/11.0), because with the probe's series source alone the network's load current is hidden from the second stage, which then reads about 7 dB high. The hand start-up time leaves out the common-mode settling of the degenerated CMFB, so it reads low.

Crossings
---------

Before the corners count as closed, the amplifier was run once at every crossing of the specification's ranges: five processes, -20 C and 80 C, 1.62 V and 1.98 V, and both passive sets (res and cap both low or both high). The crossings are listed in ``signoff/fdota_crossings.toml``, which includes ``signoff/fdota.toml``. The table was made outside CI on commit 215ebe1 by ``signoff sim signoff/fdota_crossings.toml supply openloop loopdiff loopcm startup fullscale --schematic --samples 0 -j 4`` with every crossing named in ``--corner``. The supply bench is the shortest, and the other benches were run as well. Every row of the table is met at every crossing. The power-down current is not in that run, and at fs, 80 C, 1.98 V it is over its 100 nA stretch limit. The extracted ``fdota_g10`` draws 110.36 nA there with res and cap low and 109.75 nA with both high (``signoff sim signoff/fdota_crossings.toml powerdown --samples 0 --corner x_fs_hot_high_rlow,x_fs_hot_high_rhigh`` on commit bab35a0).

At sf, -20 C, 1.98 V with res and cap low, the three AC benches printed -178.7 dB and found no crossover on commit 215ebe1, because they started from a point that is no operating point. Newton and source stepping failed there, and ngspice's transient operating point, the last resort, was no solution with the diode branch (an AC feedback factor of +114 dB in place of -20.8 dB). The node hints at every resistor-body node, which the device rows brought in (Simulator notes), let Newton converge at that crossing. The row of the table gives 70.05 dB, 82.42 deg and 85.46 deg from ``signoff sim signoff/fdota_crossings.toml openloop loopdiff loopcm --schematic --corner x_sf_cold_high_rlow`` on commit 0cab17a, the figures of commit 012d9f0 before the diode branch. The other columns are from commit 215ebe1.

.. list-table::
   :header-rows: 1

   * - process
     - temp (C)
     - vdd (V)
     - res, cap
     - gain (dB)
     - pm_diff (deg)
     - pm_cm (deg)
     - supply (uA)
     - startup (us)
     - full-scale cm (mV)
   * - tt
     - -20
     - 1.62
     - low
     - 68.99
     - 82.11
     - 84.85
     - 32.3
     - 4.322
     - 2.068
   * - tt
     - -20
     - 1.62
     - high
     - 69.06
     - 83.3
     - 86.32
     - 23.23
     - 6.961
     - 0.5046
   * - tt
     - -20
     - 1.98
     - low
     - 70.26
     - 82.09
     - 85.09
     - 35.47
     - 4.425
     - 2.842
   * - tt
     - -20
     - 1.98
     - high
     - 70.4
     - 83.28
     - 86.54
     - 25.63
     - 7.147
     - 2.918
   * - tt
     - 80
     - 1.62
     - low
     - 68.47
     - 81.67
     - 84.22
     - 40.65
     - 4.265
     - 3.674
   * - tt
     - 80
     - 1.62
     - high
     - 68.67
     - 83.06
     - 85.97
     - 29.16
     - 6.899
     - 0.9004
   * - tt
     - 80
     - 1.98
     - low
     - 69.41
     - 81.67
     - 84.38
     - 43.63
     - 4.367
     - 0.9364
   * - tt
     - 80
     - 1.98
     - high
     - 69.64
     - 83.06
     - 86.12
     - 31.42
     - 7.069
     - 1.207
   * - ss
     - -20
     - 1.62
     - low
     - 68.97
     - 82.31
     - 85.08
     - 31.83
     - 4.36
     - 4.956
   * - ss
     - -20
     - 1.62
     - high
     - 69
     - 83.45
     - 86.47
     - 22.86
     - 7.057
     - 1.156
   * - ss
     - -20
     - 1.98
     - low
     - 70.3
     - 82.3
     - 85.32
     - 35.01
     - 4.446
     - 2.963
   * - ss
     - -20
     - 1.98
     - high
     - 70.39
     - 83.43
     - 86.69
     - 25.26
     - 7.205
     - 3.076
   * - ss
     - 80
     - 1.62
     - low
     - 69.34
     - 81.93
     - 84.6
     - 40.24
     - 4.299
     - 5.253
   * - ss
     - 80
     - 1.62
     - high
     - 69.55
     - 83.23
     - 86.17
     - 28.83
     - 6.936
     - 1.52
   * - ss
     - 80
     - 1.98
     - low
     - 70.35
     - 81.94
     - 84.76
     - 43.21
     - 4.4
     - 1.982
   * - ss
     - 80
     - 1.98
     - high
     - 70.61
     - 83.22
     - 86.33
     - 31.07
     - 7.12
     - 2.104
   * - ff
     - -20
     - 1.62
     - low
     - 68.89
     - 81.87
     - 84.57
     - 32.77
     - 4.294
     - 0.2102
   * - ff
     - -20
     - 1.62
     - high
     - 69.04
     - 83.12
     - 86.14
     - 23.59
     - 6.897
     - 1.359
   * - ff
     - -20
     - 1.98
     - low
     - 70.1
     - 81.85
     - 84.8
     - 35.94
     - 4.386
     - 2.643
   * - ff
     - -20
     - 1.98
     - high
     - 70.32
     - 83.09
     - 86.36
     - 26.01
     - 7.078
     - 2.706
   * - ff
     - 80
     - 1.62
     - low
     - 67.02
     - 81.37
     - 83.78
     - 41.07
     - 4.229
     - 4.237
   * - ff
     - 80
     - 1.62
     - high
     - 67.08
     - 82.86
     - 85.69
     - 29.5
     - 6.838
     - 2.322
   * - ff
     - 80
     - 1.98
     - low
     - 67.89
     - 81.37
     - 83.94
     - 44.09
     - 4.335
     - 1.496
   * - ff
     - 80
     - 1.98
     - high
     - 67.98
     - 82.85
     - 85.84
     - 31.79
     - 7.015
     - 1.175
   * - sf
     - -20
     - 1.62
     - low
     - 68.6
     - 82.42
     - 85.2
     - 31.73
     - 4.391
     - 0.5546
   * - sf
     - -20
     - 1.62
     - high
     - 68.59
     - 83.54
     - 86.54
     - 22.8
     - 7.115
     - 1.748
   * - sf
     - -20
     - 1.98
     - low
     - 70.05
     - 82.42
     - 85.46
     - 34.94
     - 4.456
     - 2.671
   * - sf
     - -20
     - 1.98
     - high
     - 70.11
     - 83.52
     - 86.77
     - 25.23
     - 7.245
     - 2.692
   * - sf
     - 80
     - 1.62
     - low
     - 69.37
     - 82.09
     - 84.76
     - 40.12
     - 4.324
     - 0.412
   * - sf
     - 80
     - 1.62
     - high
     - 69.46
     - 83.32
     - 86.26
     - 28.77
     - 6.981
     - 1.003
   * - sf
     - 80
     - 1.98
     - low
     - 70.51
     - 82.09
     - 84.94
     - 43.12
     - 4.415
     - 1.999
   * - sf
     - 80
     - 1.98
     - high
     - 70.63
     - 83.32
     - 86.42
     - 31.04
     - 7.17
     - 1.965
   * - fs
     - -20
     - 1.62
     - low
     - 68.77
     - 81.66
     - 84.3
     - 32.87
     - 4.262
     - 7.303
   * - fs
     - -20
     - 1.62
     - high
     - 69.06
     - 82.96
     - 85.98
     - 23.65
     - 6.83
     - 2.791
   * - fs
     - -20
     - 1.98
     - low
     - 69.91
     - 81.63
     - 84.52
     - 36.01
     - 4.371
     - 2.664
   * - fs
     - -20
     - 1.98
     - high
     - 70.27
     - 82.93
     - 86.19
     - 26.04
     - 7.056
     - 2.914
   * - fs
     - 80
     - 1.62
     - low
     - 65.18
     - 81.19
     - 83.61
     - 41.34
     - 4.212
     - 13.2
   * - fs
     - 80
     - 1.62
     - high
     - 65.14
     - 82.74
     - 85.59
     - 29.67
     - 6.777
     - 9.131
   * - fs
     - 80
     - 1.98
     - low
     - 65.99
     - 81.19
     - 83.75
     - 44.32
     - 4.326
     - 5.347
   * - fs
     - 80
     - 1.98
     - high
     - 65.97
     - 82.73
     - 85.73
     - 31.93
     - 7.012
     - 5.064

Mismatch at every corner
------------------------

The specification runs its mismatch rows at tt. Outside CI the offset, CMRR, PSRR and residual benches were also run with the same 40 fixed-seed samples at the ten other corners, on commit 215ebe1, by ``signoff sim signoff/fdota.toml offset cmrr psrr residual --schematic --samples 40 -j 4`` with those corners named in ``--corner``. Every corner meets the 2 mV offset limit. The second table gives the worst sample of each bench among the runs that ngspice finished without an error.

.. list-table:: Offset sigma over 40 samples (mV)
   :header-rows: 1

   * - corner
     - sigma
   * - tt
     - 1.327
   * - ss_cold_low
     - 1.36
   * - ss_hot_low
     - 1.352
   * - ss_hot_high_rlo
     - 1.326
   * - ff_hot_low
     - 1.32
   * - ff_hot_high
     - 1.311
   * - ff_cold_high_rhi
     - 1.323
   * - sf_cold_low
     - 1.357
   * - sf_hot_high
     - 1.339
   * - fs_cold_high
     - 1.312
   * - fs_hot_low
     - 1.327

.. list-table:: Worst of 40 samples at the other corners
   :header-rows: 1

   * - corner
     - CMRR (dB)
     - PSRR (dB)
     - residual (uV)
   * - ss_cold_low
     - 65.59 (34 runs)
     - 71.40 (34 runs)
     - 522.5
   * - ss_hot_low
     - 65.54
     - 71.11
     - 525.3
   * - ss_hot_high_rlo
     - 65.46
     - 71.04
     - 530.5
   * - ff_hot_low
     - 65.50
     - 66.06
     - 527.4
   * - ff_hot_high
     - 65.45
     - 66.19
     - 530.4
   * - ff_cold_high_rhi
     - 65.46
     - 71.24
     - 530.5
   * - sf_cold_low
     - 65.68 (38 runs)
     - 71.32 (38 runs)
     - 516.5
   * - sf_hot_high
     - 65.48
     - 71.10
     - 529.8
   * - fs_cold_high
     - -6.02 (29 runs)
     - -270.6 (29 runs)
     - 530.9
   * - fs_hot_low
     - 65.57
     - 64.74
     - 522.8

The residual bench powers the amplifier up in a transient and meets 1000 uV in all 400 samples. The CMRR and PSRR benches need an operating point, and there they are not yet trustworthy at the cold corners. At fs_cold_high samples 17, 22, 30 and 38 give a CMRR between -6.0 and 5.9 dB and a PSRR between -270.6 and -7.8 dB, while the residual bench gives 89.0 to 96.8 dB for the same samples. These are false operating points inside the rails, which the rail check does not catch. Without them the worst of the other 25 runs at fs_cold_high is 65.45 dB CMRR and 71.21 dB PSRR, both at sample 18. Another 19 runs of each bench were voided by the kit resistor's overflow (samples 2, 3, 13, 28, 29 and 38 at ss_cold_low, 3 and 32 at sf_cold_low, and 11 samples at fs_cold_high). In every other run the CMRR bench agrees with the residual bench within 0.46 dB. The two AC figures at these corners stay open in ``signoff/pending``. At tt, where CI runs them, all 40 CMRR samples agree with the residual bench within 0.093 dB (Stretch rows).

The netlists of commit 5badc70 draw every sample afresh, so these runs do not repeat the samples of the earlier runs, which were made before the diode branch (offset on commit 2c222d8, CMRR and PSRR on bd08b0b, residual on aca8662). Those gave offset sigmas of 1.26 to 1.29 mV, a worst CMRR of 65.41 to 65.58 dB and a worst residual of 522.9 to 534.6 uV at the ten corners, with false operating points at sf_cold_low sample 16 (CMRR 28.9 dB, PSRR -248.9 dB, against 75.9 dB from the residual bench) and, as the CMRR against the residual bench suggested, at ss_cold_low sample 9 (PSRR 52.37 dB).

Resistor drift
--------------

The kit's ``res_xhigh_po`` body carries its temperature coefficients in its model card: tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about tnom = 25 C, where rs is the sheet resistance of the res corner. ngspice applies neither to a resistor whose value is an expression of its own voltage, so every hot and cold corner of ``signoff run`` simulates the bodies at their 25 C value. A unit of ``fdota_rnet`` (2p85, l = 142.5 um) reads 102051, 102051 and 102046 ohm at -20, 27 and 80 C in ``pytest -s tests/test_drift.py`` on commit 6ebae89, where the card asks for 11.7 % more at -20 C and 12.8 % less at 80 C. That test holds the three within 0.1 % of each other, so it fails once ngspice applies the card and the stand-in would count the drift twice. The row ``open:resistor_drift`` of ``signoff/pending`` holds this with a reason that starts with ``tool:``, and no figure of ``signoff run`` counts the drift.

``make drift`` stands in, outside CI. ``python -m guidra.bench.drift`` writes the schematic netlists of each hot and cold corner with the length of every body stretched so that the body, which the kit makes proportional to the length less 0.0592 um, takes the factor 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 from the corner's own rs. The head resistors keep what ngspice gives them. The length also sets the body's capacitance to the substrate and its mismatch, which follow the factor and its inverse square root. ``signoff/fdota_drift.toml`` runs the rows that hang on resistor values on those netlists, and ``signoff/fdota.toml`` runs the same rows on the plain schematic at the same corners. The offset row runs with its 40 fixed-seed samples at every corner in both.

.. list-table:: Body factor of the stand-in
   :header-rows: 1

   * - res corner
     - rs (ohm)
     - tc1 (/K)
     - at -20 C
     - at 80 C
   * - low
     - 1700
     - -2.32e-3
     - no corner
     - 0.8806
   * - typical
     - 2000
     - -2.47e-3
     - 1.1166
     - 0.8723
   * - high
     - 2300
     - -2.62e-3
     - 1.1234
     - 0.8641

``tests/test_drift.py`` reads tc1, tc2 and tnom from the kit's card and the sheet resistance from the kit's corner files, and holds one stand-in unit of ``fdota_rnet`` at 80 C against the card's hand value within 0.5 % (89027 against 89021 ohm in the same run).

The table below was made on commit 9dce136 by the steps of ``make drift``, each ``signoff sim`` run with ``-j 4``, which write it to ``doc/drift_table.rst`` with ``python -m guidra.bench.drift_table``. Each cell gives the figure on the plain schematic and then with the stand-in. Every row is met with the stand-in at every corner. R_B sets the bias current, so the supply current rises by 15 to 17 % at the hot corners and falls by 11 to 12 % at the cold ones, and the start-up time moves the other way. The worst supply current becomes 50.7 uA at ff_hot_high against 60 uA. The full-scale common-mode error at fs_hot_low rises from 10.7 to 12.7 mV against 20 mV. The open-loop gain, both phase margins, the offset and the power-down current move by less than 1 %, and the full-scale gain error by less than 0.01 percentage points.

.. include:: drift_table.rst

Two cases of the stand-in are kept in ``tests/test_drift.py``. A full-scale run at sf_cold_low with every length multiplied by 1.11662 once ended with both outputs at -0.92 V and 9.5 mA drawn, while 1.1166 and 1.1167 ran normally. All three run normally in ``tests/test_drift.py`` on commit c0a9cbc and later, and hand runs before that commit with the length written in five ways ran normally as well, so that state was not reproduced. In a run of ``make drift`` before commit c0a9cbc, offset sample 27 with the bodies scaled for ss_hot_high_rlo stopped on a time step too small. Its deck's operating point with ``en`` low was false, with 12.6 kV across a CMFB degeneration unit and 217 uA drawn. In ``make drift`` on commit c0a9cbc the plain schematic started from such a point at ff_cold_high_rhi sample 24 as well, and was solved again. The transient benches now solve such a start again by source stepping (Simulator notes), and both samples run. The test of sample 27 runs on the netlists of commit 012d9f0, kept in ``tests/cases/netlists/discrete_vocm_load``, because the diode branch of commit 5badc70 changed the order of the devices and with it the draw of every sample.

Faults
------

The faults of the plan are patches in ``tests/faults/``, planted by ``signoff run signoff/fdota.toml`` in a copy of the project. The results below are from that run on commit c3d3fbc, and every ``.ci/run`` repeats them. ``quarter_comp_cap`` and ``half_tail`` are judged on the extracted ``fdota``, and ``no_startup`` on the extracted ``fdota_g10``, which on the schematic started from leakage after 36 us and on the extracted netlist settles at 48.3 us at best and not at all (999) at tt. Each fault is built into its own layout, so the floorplan is redrawn for it. The narrower ``cap_cc`` of ``quarter_comp_cap`` once left that layout with its ``vdd`` and ``vss`` shorted (Extraction).

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - result
   * - quarter_comp_cap
     - Cc units at half their width and length
     - caught by ``pm_diff``: 48.4 deg at ff_hot_high, all 11 corners under 60 deg (Extraction)
   * - half_tail
     - the tail branch of ``mirror_n_tail`` at half its units
     - caught by ``dc_gain``: 8 of 11 corners under 60 dB, down to -28.5 dB at sf_cold_low
   * - no_startup
     - both start-up pull devices removed from ``row_n_right``
     - caught by ``startup``: every corner fails, 48.3 us at best and no start at tt
   * - drop_pair_finger
     - the first A finger of ``pair_nlvt_in`` left out of its layout only
     - caught by ``lvs`` of ``fdota`` (Layout)

Cc is sized for the design and never for a fault, because the start-up and the CMFB loop were settled with it.

Simulator notes
---------------

The kit's ``res_xhigh_po`` body has a voltage coefficient, 1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) with bp2 negative, that crosses zero a few hundred volts across a unit. A plain Newton start can settle on a false operating point with the resistor string hundreds of volts off, and gmin or source stepping can drive the same expression out of range, which is an ngspice error. The supply, offset, full-scale and start-up benches therefore power the amplifier up from its ``en``-low state in a transient with Gear integration (trapezoidal integration jumped out of the rails at sf_hot_high). The AC benches need an operating point, so ``signoff/fdota.toml`` turns gmin stepping off, the benches give node hints, and a point outside the rails is solved again from a second start. The loop, CMRR, PSRR and noise benches start with Newton and take source stepping second. The open-loop bench starts with source stepping and takes Newton second, because a Newton start overflowed the body expression on the ``half_tail`` fault at ff_cold_high_rhi. Source stepping in turn settled outside the rails on the extracted ``fdota`` at ss_cold_low and sf_hot_high in ``.ci/run`` on commit 1ff72d9, and it does on the schematic at ff, -20 C, 1.98 V with res and cap high, where the second start gives 70.32 dB (``pytest tests/test_second_start.py`` on commit edc6049). A bench that solves a second point reads its first AC plot by the name that ngspice gave it (``$curplot``), because ngspice numbers plots across analyses and a second operating point moves the first AC plot off ``ac1``. Up to commit 1ff72d9 the loop, CMRR and PSRR benches read ``ac1``, so a run that took their second start printed no figure. ``tests/test_second_start.py`` runs copies of the five benches whose first rail check always fails, and at tt their figures over two mismatch samples (and nominal where the bench has one) agree with those of the first start within 0.002 dB and deg in the same run. The hints cover every node at a resistor body too (``rb``, ``za``, ``zb``, ``vtop``, ``vocm`` and the CMFB tails). With the devices in rows and hints at the bias nodes only, the first Newton step overflowed the body expression of R_B at sf_cold_low and of Rz at ss_cold_low, which voided those runs although they printed the right figures.

A transient bench first solves its starting point with ``en`` low. A point that draws more than 1 uA or has an output outside the rails is a false solution, met at a few mismatch samples of the offset and residual benches (Resistor drift), and it is solved again by source stepping. A run that ends in a false state is reported as a failed run and prints no figure, so its row reads as not measured and fails. A transient bench counts a run as false when either output leaves the rails by more than 0.1 V at any time or the supply current ends above 1 mA, and it runs once more from a source-stepped start at a finer maximum step first (10 ns in place of 100 ns, 0.5 us in place of 2 us for the residual). An ngspice error in the first try, such as a time step too small, still voids the run, so the second try serves runs that finish in a false state. The residual bench also sets 1 Tohm from every node to ground (``rshunt``), because at its 2 us step the enable edge stopped mismatch sample 12 at ff_cold_high_rhi on a time step too small, which voids the run; in a hand run of that sample's deck it moved the residual by 0.004 % (92.4841 uV with it, 92.4876 uV from the second try without it), and ``tests/test_residual_cmrr.py`` keeps the sample as a case, on the netlists of commit 012d9f0 for the same reason as sample 27 (Resistor drift). An operating-point bench counts a point as false when an output or the feedback node is outside the rails or more than 1 mA is drawn after both starts. ``tests/test_failed_runs.py`` plants an ideal source that holds ``outp`` 0.11 V under ``vss`` (just past the margin), one at 0.09 V (just inside), 1.7 kohm across the supply (just over 1 mA) and 2.2 kohm (0.82 mA) in the schematic of ``fdota`` and runs every ``fdota_g10`` bench on each.

The rows of ``fdota_g10`` are held on its extracted netlist. Before the n-well bands of Layout, ``fdota`` alone extracted with some 49,000 resistor pieces, and the cuts below were measured then. Its benches were timed on a stand-in for that netlist, the extracted ``fdota`` and the extracted ``fdota_rnet`` under the schematic ``fdota_g10``, with ``signoff sim signoff/fdota.toml BENCH --schematic -D netlists=DIR --out DIR/runs/NAME``, where DIR holds the stand-in. Each time is the wall time of one ngspice run, from the writing of its deck to the last line of its log, with two to four runs sharing the machine.

The transient ``fdota_g10`` benches (supply, start-up, full scale, power-down, offset and residual) select the KLU solver. ngspice 45 refuses a noise analysis under KLU ("Noise simulation is not (yet) supported with 'option KLU'"), so ``benches/noise.sp`` keeps the sparse solver. The CMRR and PSRR benches keep it too. With the two controlled sources that drove the inputs, KLU found no operating point for them on the stand-in, and they were given a source on each input, half the difference in opposite phase about the common-mode source. On the extracted ``fdota_g10`` itself, under KLU, Newton and source stepping failed at most CMRR samples at tt and the transient operating point took over. The kit resistor's expression went out of range at 9 of the first 11 samples, which voids a run, and 3 had printed a figure when the run was stopped after 27 minutes (``signoff run signoff/fdota.toml`` on commit 3ead97d). The sparse solver solved the same decks of samples 1, 2, 5 and 18 in about 12 s each with no error (75.28, 83.94, 72.82 and 77.67 dB). The table compares one run of each bench at tt without KLU (commit cac74c8) and with it (commit aab05ee, and 49ab8e9 for the CMRR and PSRR benches). The mismatch benches were run with ``--corner tt --samples 2 -j 2``, and the others with ``--corner tt``. Apart from two, every figure that the benches print is the same with KLU to every digit. The power-down current moved by 8 fA, below ngspice's default current tolerance of 1 pA, and the residual of sample 1, under 1 uV on outputs near 0.9 V, moved by 0.05 nV.

.. list-table:: KLU on the stand-in, tt
   :header-rows: 1

   * - bench
     - figure
     - sparse
     - KLU
     - time, sparse (s)
     - time, KLU (s)
   * - supply
     - idd_ua
     - 31.468
     - 31.468
     - 183
     - 22
   * - startup
     - settle_us
     - 6.00634
     - 6.00634
     - 1,594
     - 182
   * - fullscale
     - gain_error_pct
     - 0.369722
     - 0.369722
     - 177
     - 24
   * - powerdown
     - ipd_na
     - 0.523139
     - 0.523147
     - 11
     - 4
   * - offset
     - vos_mv, samples 1 and 2
     - 1.1604, 0.441561
     - 1.1604, 0.441561
     - 180, 175
     - 27, 27
   * - cmrr
     - cmrr_db, samples 1 and 2
     - 120.907, 95.5413
     - 120.907, 95.5413
     - 26, 25
     - 8, 9
   * - psrr
     - psrr_db, samples 1 and 2
     - 85.5164, 97.4151
     - 85.5164, 97.4151
     - 20, 20
     - 9, 9
   * - residual
     - vres_uv, samples 1 and 2
     - 0.898107, 16.6763
     - 0.898152, 16.6763
     - 935, 946
     - 143, 145
   * - noise
     - vn_nv
     - 71.7581
     - refused
     - 25
     -

The start-up bench runs at a maximum step of 100 ns with a retry at 10 ns, in place of 20 ns and 5 ns. The last point outside the 1 mV band alone would read up to one step early, so the bench interpolates the exit from the band between the points on either side of it. The residual bench sums one period of the tone in place of two and stops at 2.04 ms. Both cuts were run at the old setting (commit 49ab8e9) and at the new one (commit c40fffd), the start-up bench at all eleven corners (``--corner`` with every corner named, ``-j 2``) and the residual bench over all 40 samples (``--corner tt --samples 40 -j 2``). Commit 7a3364d, which leaves out the interpolation for an output that never leaves the band, prints the same start-up figures at tt and ss_cold_low. The start-up time is longest at ss_cold_low. It moved by at most 0.72 % at any corner (fs_hot_low, 5.759 to 5.801 us). The residual moved by 0.048 % at sample 1, whose residual is under 1 uV, and by 0.0006 % at sample 2, and the other 38 samples printed the same six digits. Sample 18 is the worst on the schematic. Sample 38 is the worst on the stand-in, and at 1007.38 uV it is over the 1000 uV of the stretch row ``residual_500hz``. On the extracted ``fdota_g10`` itself, with the n-well bands, the worst of the 40 samples is 531.8 uV at sample 28 (Rows of fdota_g10 after extraction). On the schematic at the eleven corners (commits cac74c8 and c40fffd) the start-up time moved by at most 0.78 % (ss_hot_high_rlo) and by 0.10 % at its worst corner, ff_cold_high_rhi (7.0779 to 7.0707 us). There the power-down current moved in its fifth digit, by at most 40 fA, and the supply and full-scale figures did not move. The 40 samples at tt of the offset, CMRR, PSRR and residual benches printed the same figures to every digit on the schematic before and after, sample 18 with the worst residual of 579.496 uV among them.

.. list-table:: Start-up step and residual window on the stand-in
   :header-rows: 1

   * - bench
     - corner or sample
     - figure, old
     - figure, new
     - time, old (s)
     - time, new (s)
   * - startup
     - tt
     - 6.00634 us
     - 5.97526 us
     - 205
     - 65
   * - startup
     - ss_cold_low
     - 7.72092 us
     - 7.71605 us
     - 199
     - 61
   * - residual
     - tt, sample 38
     - 1007.38 uV
     - 1007.38 uV
     - 128
     - 76
   * - residual
     - tt, sample 18
     - 343.436 uV
     - 343.436 uV
     - 149
     - 90
   * - residual
     - tt, sample 10
     - 500.167 uV
     - 500.167 uV
     - 115
     - 96
   * - residual
     - tt, sample 1
     - 0.898152 uV
     - 0.897725 uV
     - 129
     - 95

KLU is not always as good on the residual. The kept case of ``tests/test_residual_cmrr.py`` (sample 12 at ff_cold_high_rhi on the schematic netlists of commit 012d9f0) first runs the nominal deck, and there the residual bench under KLU took 240 s and printed 12.35 uV, where the same deck on the sparse solver took 5.5 s and printed 1.2e-7 uV, the figure expected of a circuit with no mismatch (hand runs of the deck that ``signoff sim`` left on commit 6f3b854, one core each). Sample 12 itself gave 92.48 uV on the sparse solver in 6 s and 100.99 uV under KLU in 261 s. With the current tolerance back at its default (1 pA, where it had been 1e-15 A) KLU gave 97.25 uV, and the whole of ``tests/test_residual_cmrr.py`` took 77 s where it had taken over 7 minutes. At tt the two solvers agree to 0.05 nV on the stand-in (table above), and on the extracted ``fdota_g10`` the default current tolerance printed the same residual as 1e-15 A at samples 28 (the worst, 531.775 uV), 1, 10 and 18 to six digits but one (357.217 against 357.216 uV at sample 1), in hand runs of the decks of the ``signoff run`` on commit 4e1161d. The rows run the residual at tt only, but a residual under KLU at the cold ff corner is not to be trusted to better than about 10 uV. It is open in ``signoff/pending`` as ``open:residual_klu``.

On the extracted ``fdota_g10`` itself, with the n-well bands, the whole ``signoff run signoff/fdota.toml`` took 2,176 s beside the primitives run in ``.ci/run`` on two cores (commit f3bc392, ``README.md``), of which 1,844 s were the rows and 330 s the faults. ``signoff run signoff/fdota.toml`` runs each mismatch bench for 40 samples at tt and each other bench at the eleven corners. The table sums these runs on the stand-in. The time of a run at another corner is taken as that at tt, except for the start-up bench after the cut, which was timed at every corner, and the residual bench after the cut, which was timed for all 40 samples.

.. list-table:: Cost of the fdota_g10 benches on the stand-in
   :header-rows: 1

   * - bench
     - runs
     - before, per run (s)
     - after, per run (s)
     - before (s)
     - after (s)
   * - supply
     - 11
     - 183
     - 22
     - 2,013
     - 242
   * - startup
     - 11
     - 1,594
     - 66
     - 17,534
     - 721
   * - fullscale
     - 11
     - 177
     - 24
     - 1,947
     - 264
   * - powerdown
     - 11
     - 11
     - 4
     - 121
     - 44
   * - noise
     - 11
     - 25
     - 25
     - 275
     - 275
   * - offset
     - 40
     - 178
     - 27
     - 7,120
     - 1,080
   * - cmrr
     - 40
     - 26
     - 8.5
     - 1,040
     - 340
   * - psrr
     - 40
     - 20
     - 9
     - 800
     - 360
   * - residual
     - 40
     - 941
     - 88
     - 37,640
     - 3,502
   * - total
     -
     -
     -
     - 68,490
     - 6,828

On two cores the set takes about 9.5 hours before the cuts and 57 minutes after them. Together with the rest of ``.ci/run`` that is still more than the 60 minutes that CI may take, and the fault ``no_startup`` runs the start-up bench at every corner once more.
