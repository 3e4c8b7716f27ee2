fdota
=====

``fdota`` is a two-stage Miller-compensated fully differential amplifier for the current-sensor readout, and ``fdota_g10`` is the same amplifier closed at a gain of 10 by the resistor array ``fdota_rnet``. It amplifies the difference of the two Hall front-end outputs and rejects their common mode, as the instrumentation stage of CMOS Microsystem for AC Current Measurement with Galvanic Isolation, section IV. The readout runs in short bursts, so the amplifier has an enable input, starts in a few microseconds and draws no bias current when disabled. Both cells are schematics in ``guidra/blocks/fdota.py``, built from the primitives' schematic views. Neither is laid out yet.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - current at tt
   * - bias generator
     - beta multiplier of ``nfet_01v8_lvt`` 4/2, one unit as diode and four with R_B (``res_bias``, 2 x ``res_xhigh_po_0p69``, l = 9 um, 57 kohm) in their source; cascoded PMOS mirror ``mirror_p_load`` (``pfet_01v8_lvt`` units 4/8, cascodes 4/1)
     - 2 x 1.0 uA
   * - cascode bias
     - NMOS cascode gate from a ``nfet_01v8`` 1/4 diode at 1 uA; PMOS cascode gate from a ``pfet_01v8_lvt`` 2/8 diode at 2 uA, fed by its own output of the NMOS mirror
     - 3 uA
   * - NMOS mirror
     - ``mirror_n_tail``: ``nfet_01v8`` units 2/2 with cascodes 2/0.5, fed with 1 uA from the PMOS mirror
     - 1 uA reference
   * - first stage
     - ``pair_nlvt_in`` (4 fingers of 8/2 a side, 2 ABBA rows), tail 4 uA; each side's load is 1 uA fixed (``mirror_p_load``) and 1 uA controlled by the CMFB (``mirror_p_cmfb``, units 4/4)
     - 4 uA
   * - CMFB amplifier
     - two ``pair_nlvt_cm`` (2 fingers of 8/2 a side, the input pair's unit), ``cmsp`` or ``cmsn`` against ``vocm``; the sensing side's diode is the reference of ``mirror_p_cmfb``, the other side four ``pfet_01v8_lvt`` 4/4 diodes
     - 2 x 2 uA
   * - second stage
     - ``pair_plvt_cs`` (2 fingers of 8/1 a side) into the 8 uA cascoded sinks of ``mirror_n_tail``
     - 2 x 8 uA
   * - compensation
     - ``cap_cc`` (8 units of 11 x 11 um a side, 2.11 pF with its wiring) in series with Rz (``res_rz``, 2 x ``res_xhigh_po_0p69`` of l = 6.5 um in parallel, 10.3 kohm) from each first-stage output to its output
     - 
   * - VOCM divider
     - ``res_vocm``, 2 x 1 Mohm, switched at the top by a PMOS
     - 0.9 uA
   * - start-up
     - four ``pfet_01v8`` 0.42/8 in series charge the start node, an ``nfet_01v8_lvt`` 16/1 on the bias gate discharges it; while it is high two ``nfet_01v8`` 1/1 pull the PMOS mirror gate and the PMOS cascode gate down
     - about 0.3 uA
   * - total
     - 
     - 31.5 uA

The CMFB authority, the share of each side's load that the CMFB controls, is 50 %. ``guidra/sizing.py`` derives what it must be from six sigma of the mismatch between the fixed load and half the tail (the tail mirror's 2/2 units dominate), plus 1 % of corner spread in the mirror ratios and a 10 % margin, which gives 36 %. A rise of the output common mode steers more current into the sensing diode, which lowers its gate, raises the controlled load current, lifts both first-stage outputs and turns the second stage down.

The controlled-load mirror uses 4/4 units. With 4/8 units its gate node carried about 1.45 pF against a 17 uS diode, a pole near 1.9 MHz beside a common-mode crossover near 1 MHz, and the common-mode margin fell to 50.7 deg at one crossing. With 4/4 units the margin is at least 64.8 deg over the corners and crossings, and the offset sigma rises from 1.22 mV to 1.32 mV.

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
     - outputs
     - outputs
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

When ``en`` is low every PMOS gate is pulled to VDD and every NMOS gate to VSS, the VOCM divider and the start-up path are cut, and the outputs are undriven. That is also the zero-current state of the bias generator, from which the start-up bench starts.

Specification on the schematic
------------------------------

The table gives every row of the specification that the schematic is held to, at the eleven corners of ``signoff/fdota.limits.toml``. It was made on commit f2f459c by ``signoff sim signoff/fdota.toml openloop loopdiff loopcm offset supply startup fullscale --schematic``. Offset is a mismatch row: over 40 fixed-seed samples at tt its sigma is 1.324 mV against at most 2 mV. Every binding row is met at every corner. The rows stay in ``signoff/pending`` until ``fdota`` and ``fdota_g10`` are laid out, because ``signoff run`` holds them on the extracted netlists.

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
     - 69.65
     - 82.58
     - 72.94
     - 31.46
     - 3.881
     - 0.3801
     - 123.2
   * - ss_cold_low
     - 68.73
     - 83.49
     - 76.67
     - 22.83
     - 4.524
     - 0.4192
     - 152.9
   * - ss_hot_low
     - 69.31
     - 83.24
     - 75.17
     - 28.82
     - 4.463
     - 0.3916
     - 92.88
   * - ss_hot_high_rlo
     - 70.17
     - 81.94
     - 69.83
     - 43.24
     - 3.279
     - 0.3628
     - 89.28
   * - ff_hot_low
     - 66.78
     - 81.37
     - 66.14
     - 41.07
     - 3.189
     - 0.5322
     - 18.8
   * - ff_hot_high
     - 67.68
     - 81.37
     - 66.22
     - 44.14
     - 3.249
     - 0.4849
     - 36.26
   * - ff_cold_high_rhi
     - 70.06
     - 83.12
     - 75.74
     - 26.05
     - 4.546
     - 0.3652
     - 156.4
   * - sf_cold_low
     - 68.35
     - 83.05
     - 75.26
     - 26.53
     - 3.88
     - 0.4369
     - 143.4
   * - sf_hot_high
     - 70.38
     - 82.77
     - 73.77
     - 36.14
     - 3.88
     - 0.3528
     - 90.09
   * - fs_cold_high
     - 69.85
     - 82.39
     - 72.25
     - 30.24
     - 3.922
     - 0.376
     - 157
   * - fs_hot_low
     - 64.94
     - 82.08
     - 68.75
     - 34.51
     - 3.809
     - 0.6595
     - 29.66
   * - limit
     - at least 60
     - at least 60
     - at least 50
     - at most 60
     - at most 20
     - at most 2
     - at most 20

.. list-table:: Worst figure and margin of each row
   :header-rows: 1

   * - row
     - worst
     - corner
     - margin
   * - dc_gain
     - 64.94 dB
     - fs_hot_low
     - 4.94 dB
   * - pm_diff
     - 81.37 deg
     - ff_hot_high
     - 21.4 deg
   * - pm_cm
     - 66.14 deg
     - ff_hot_low
     - 16.1 deg
   * - offset_sigma
     - 1.324 mV
     - tt, 40 samples
     - 0.68 mV
   * - supply_current
     - 44.14 uA
     - ff_hot_high
     - 15.9 uA
   * - startup
     - 4.546 us
     - ff_cold_high_rhi
     - 15.5 us
   * - fullscale_gain
     - 0.659 %
     - fs_hot_low
     - 1.34 %
   * - fullscale_common_mode
     - 157.0 mV
     - fs_cold_high
     - unmet by 137 mV

``fullscale_gain`` and ``fullscale_common_mode`` are the project's own rows for a full-scale input of 60 mV, 0.3 V on each output. The gain holds there, but the replica CMFB pairs steer fully and the output common mode moves away from ``vocm``. That is case C1 of ``doc/design_review.rst``, open in ``signoff/pending``.

The start-up bench starts from the operating point with ``en`` low, raises ``en`` at 1 us, runs 100 us with 1 pF on ``vocm`` and 2 pF on each output, and takes the time until both outputs stay within 1 mV of their final values. It prints 999 unless the final differential output is within 2 % of 100 mV, the output common mode within 20 mV of ``vocm`` and the supply current above 5 uA.

Hand budget
-----------

``guidra/sizing.py`` recomputes the budget from the kit's constants, which are listed at its top with their sources, and ``tests/test_sizing.py`` holds each figure against the schematic within the stated factor. The simulated figures come from the run named above.

.. list-table::
   :header-rows: 1

   * - figure (tt)
     - hand
     - schematic
     - held within
   * - supply current
     - 31.7 uA
     - 31.5 uA
     - factor 1.3, at every corner
   * - open-loop gain, loaded by ``fdota_rnet``
     - 70.4 dB
     - 69.7 dB
     - 3 dB
   * - differential crossover
     - 0.337 MHz
     - 0.336 MHz
     - factor 1.3
   * - differential phase margin
     - 75.1 deg
     - 82.6 deg
     - 10 deg
   * - offset sigma
     - 1.30 mV
     - 1.32 mV
     - factor 1.3
   * - start-up time
     - 4.1 us
     - 3.9 us
     - factor 1.5
   * - CMFB authority
     - 36 % needed
     - 50 % drawn
     - drawn at least needed
   * - resistor noise of R1 and R2
     - 43 nV/rtHz
     - not simulated
     - 

The hand gain multiplies the first stage (gm1 over the pair's output conductance, 40.8 dB) by the second (gm6 over its output conductance and the 561 kohm of R1 and R2, 29.6 dB). The open-loop bench takes the gain as the loop gain over the measured feedback factor (1/11.0), because with the probe's series source alone the network's load current is hidden from the second stage, which then reads about 7 dB high.

Crossings
---------

Before the corners count as closed, the amplifier was run once at every crossing of the specification's ranges: five processes, -20 C and 80 C, 1.62 V and 1.98 V, and both passive sets (res and cap both low or both high). The crossings are listed in ``signoff/fdota_crossings.toml``, which includes ``signoff/fdota.toml``. The table was made outside CI on commit f2f459c by ``signoff sim signoff/fdota_crossings.toml supply openloop loopdiff loopcm startup --schematic --samples 0`` with every crossing named in ``--corner``. The supply bench is the shortest, and the loop and start-up benches were run as well. Every row is met at every crossing.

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
   * - tt
     - -20
     - 1.62
     - low
     - 68.74
     - 82.13
     - 71.13
     - 32.27
     - 3.26
   * - tt
     - -20
     - 1.62
     - high
     - 68.78
     - 83.33
     - 76.06
     - 23.21
     - 4.501
   * - tt
     - -20
     - 1.98
     - low
     - 70.04
     - 82.11
     - 71.44
     - 35.5
     - 3.312
   * - tt
     - -20
     - 1.98
     - high
     - 70.15
     - 83.31
     - 76.5
     - 25.67
     - 4.551
   * - tt
     - 80
     - 1.62
     - low
     - 68.25
     - 81.67
     - 68.06
     - 40.63
     - 3.209
   * - tt
     - 80
     - 1.62
     - high
     - 68.43
     - 83.07
     - 74.2
     - 29.16
     - 4.433
   * - tt
     - 80
     - 1.98
     - low
     - 69.21
     - 81.67
     - 68.18
     - 43.67
     - 3.266
   * - tt
     - 80
     - 1.98
     - high
     - 69.42
     - 83.07
     - 74.45
     - 31.47
     - 4.508
   * - ss
     - -20
     - 1.62
     - low
     - 68.73
     - 82.32
     - 72.06
     - 31.79
     - 3.282
   * - ss
     - -20
     - 1.62
     - high
     - 68.73
     - 83.49
     - 76.67
     - 22.83
     - 4.524
   * - ss
     - -20
     - 1.98
     - low
     - 70.09
     - 82.32
     - 72.43
     - 35.02
     - 3.308
   * - ss
     - -20
     - 1.98
     - high
     - 70.16
     - 83.47
     - 77.14
     - 25.28
     - 4.562
   * - ss
     - 80
     - 1.62
     - low
     - 69.13
     - 81.93
     - 69.65
     - 40.21
     - 3.241
   * - ss
     - 80
     - 1.62
     - high
     - 69.31
     - 83.24
     - 75.17
     - 28.82
     - 4.463
   * - ss
     - 80
     - 1.98
     - low
     - 70.17
     - 81.94
     - 69.83
     - 43.24
     - 3.279
   * - ss
     - 80
     - 1.98
     - high
     - 70.4
     - 83.24
     - 75.46
     - 31.11
     - 4.514
   * - ff
     - -20
     - 1.62
     - low
     - 68.62
     - 81.89
     - 69.98
     - 32.74
     - 3.242
   * - ff
     - -20
     - 1.62
     - high
     - 68.74
     - 83.15
     - 75.31
     - 23.58
     - 4.486
   * - ff
     - -20
     - 1.98
     - low
     - 69.86
     - 81.87
     - 70.23
     - 35.98
     - 3.293
   * - ff
     - -20
     - 1.98
     - high
     - 70.06
     - 83.12
     - 75.74
     - 26.05
     - 4.546
   * - ff
     - 80
     - 1.62
     - low
     - 66.78
     - 81.37
     - 66.14
     - 41.07
     - 3.189
   * - ff
     - 80
     - 1.62
     - high
     - 66.82
     - 82.87
     - 72.79
     - 29.51
     - 4.408
   * - ff
     - 80
     - 1.98
     - low
     - 67.68
     - 81.37
     - 66.22
     - 44.14
     - 3.249
   * - ff
     - 80
     - 1.98
     - high
     - 67.75
     - 82.86
     - 72.99
     - 31.85
     - 4.471
   * - sf
     - -20
     - 1.62
     - low
     - 68.36
     - 82.43
     - 72.76
     - 31.71
     - 3.257
   * - sf
     - -20
     - 1.62
     - high
     - 68.33
     - 83.56
     - 77.13
     - 22.79
     - 4.5
   * - sf
     - -20
     - 1.98
     - low
     - 69.84
     - 82.43
     - 73.15
     - 34.97
     - 3.313
   * - sf
     - -20
     - 1.98
     - high
     - 69.88
     - 83.55
     - 77.65
     - 25.27
     - 4.55
   * - sf
     - 80
     - 1.62
     - low
     - 69.15
     - 82.08
     - 70.56
     - 40.12
     - 3.224
   * - sf
     - 80
     - 1.62
     - high
     - 69.22
     - 83.33
     - 75.71
     - 28.78
     - 4.442
   * - sf
     - 80
     - 1.98
     - low
     - 70.33
     - 82.09
     - 70.79
     - 43.17
     - 3.285
   * - sf
     - 80
     - 1.98
     - high
     - 70.42
     - 83.33
     - 76.04
     - 31.09
     - 4.501
   * - fs
     - -20
     - 1.62
     - low
     - 68.5
     - 81.68
     - 68.69
     - 32.82
     - 3.263
   * - fs
     - -20
     - 1.62
     - high
     - 68.76
     - 83.01
     - 74.44
     - 23.62
     - 4.508
   * - fs
     - -20
     - 1.98
     - low
     - 69.67
     - 81.67
     - 68.89
     - 36.02
     - 3.31
   * - fs
     - -20
     - 1.98
     - high
     - 70
     - 82.98
     - 74.78
     - 26.06
     - 4.553
   * - fs
     - 80
     - 1.62
     - low
     - 64.95
     - 81.2
     - 64.78
     - 41.29
     - 3.208
   * - fs
     - 80
     - 1.62
     - high
     - 64.88
     - 82.76
     - 71.68
     - 29.65
     - 4.428
   * - fs
     - 80
     - 1.98
     - low
     - 65.8
     - 81.19
     - 64.82
     - 44.33
     - 3.267
   * - fs
     - 80
     - 1.98
     - high
     - 65.77
     - 82.77
     - 71.95
     - 31.95
     - 4.486

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - result on the schematic
   * - quarter_comp_cap
     - Cc units at half their width and length
     - caught by ``pm_diff``: 59.1 deg at ff_hot_high, 2 of 11 corners under 60 deg
   * - half_tail
     - the tail branch of ``mirror_n_tail`` at half its units
     - caught by ``dc_gain``: 8 of 11 corners under 60 dB, down to -13.5 dB
   * - no_startup
     - both start-up pull devices removed
     - caught by ``startup``: every corner fails, 10 print 999 and one starts from leakage after 32 us
   * - drop_pair_finger
     - one input-pair finger dropped from the layout
     - not built, it needs the ``fdota`` layout

The fault results come from ``signoff run signoff/fdota.toml --only faults,goals`` before the CMFB load mirror went to 4/4 units, and are repeated in every ``.ci/run``. ``quarter_comp_cap`` is caught with little to spare, because the differential loop has 21 deg more margin than its row asks. Cc is not smaller because the common-mode loop goes through the same compensation.

Simulator notes
---------------

The kit's ``res_xhigh_po`` body has a voltage coefficient, 1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) with bp2 negative, that crosses zero a few hundred volts across a unit. A plain Newton start can settle on a false operating point with the resistor string hundreds of volts off, and gmin or source stepping can drive the same expression out of range, which is an ngspice error. The supply, offset, full-scale and start-up benches therefore power the amplifier up from its ``en``-low state in a transient with Gear integration (trapezoidal integration jumped out of the rails at sf_hot_high). The loop benches need an operating point, so ``signoff/fdota.toml`` turns gmin stepping off, the benches give node hints, and a point outside the rails is solved again by source stepping.
