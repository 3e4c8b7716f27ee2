Primitives
==========

Each primitive is a frozen dataclass of typed parameters. Its generator writes one cell into three views, ``build/gds/CELL.gds``, ``build/spice/CELL.spice`` and ``build/pins/CELL.json``, with ``python -m guidra build``. Parameters are checked before any file is written, so a refused instance leaves nothing behind. Every primitive that holds devices draws its own guard ring inside its own cell.

Guard ring
----------

``guidra.primitives.guard_ring.GuardRing`` draws a closed ring of tap with its implant, licon, li, mcon and met1 around an inner box. An ``ntap`` ring is drawn inside an n-well that covers the ring and everything inside it. ``RingCell`` wraps a lone ring as a cell of its own.

.. list-table::
   :header-rows: 1

   * - parameter
     - type
     - meaning
   * - kind
     - ``ptap`` or ``ntap``
     - p+ tap in the substrate, or n+ tap in its n-well
   * - inner
     - (x0, y0, x1, y1) in um
     - free box inside the ring, at least 0.5 um a side
   * - width
     - um, default 0.6, at least 0.41
     - width of tap, li and met1

The implant extends 0.125 um beyond the tap on both edges, and the n-well 0.18 um beyond the outer edge. The single port ``b`` is labelled on the ring's met1.

Common-centroid pair
--------------------

``guidra.primitives.diff_pair.DiffPair`` places single-finger devices drawn by Magic's kit generator (guard off, gate contact on top) in ABBA rows. Odd rows are mirrored to BAAB, so both sides share the centroid in x and y. Every row ends in a dummy at each side, whose gate, source and drain are tied to the ring. Source and drain straps run down on met1 to met2 buses below each row (``s``, ``da``, ``db``), and gate straps run up to met2 buses above it (``ga``, ``gb``). One met3 rail per net joins the rows and carries the port label.

.. list-table::
   :header-rows: 1

   * - parameter
     - type
     - meaning
   * - name
     - str
     - cell name
   * - device
     - ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8``, ``pfet_01v8_lvt``
     - kit device of every finger
   * - w, l
     - um
     - finger width and length, at least the kit minimum of the device
   * - fingers
     - even int
     - fingers a side
   * - rows
     - int, default 1
     - ABBA rows, each holding a multiple of four fingers
   * - dummies
     - int, default 1
     - dummies at each end of every row, at least one
   * - ring_width
     - um, default 0.6
     - width of the guard ring
   * - kit
     - str, default ``sky130A``
     - process kit under ``PDK_ROOT``

An NMOS pair sits in a ``ptap`` ring and a PMOS pair in an ``ntap`` ring inside one n-well.

.. list-table:: Ports of a pair
   :header-rows: 1

   * - port
     - layer
     - net
   * - da, db
     - met3
     - drains of side A and side B
   * - ga, gb
     - met3
     - gates of side A and side B
   * - s
     - met3
     - common source
   * - b
     - met1
     - body, through the guard ring; dummies are tied to it

Cascoded mirror
---------------

``guidra.primitives.cascode_mirror.CascodeMirror`` builds a low-voltage cascoded mirror from identical units. Every unit is a stack of a mirror device with its gate contact below and a cascode device above it, joined drain to source in met1. The reference branch and the outputs are interleaved in one row that is mirrored about its centre, so every branch shares the centroid. A branch with an odd unit count takes the centre column, and only one branch may have one. Both rows end in dummies tied to the ring.

.. list-table::
   :header-rows: 1

   * - parameter
     - type
     - meaning
   * - name
     - str
     - cell name
   * - device
     - as for the pair
     - kit device of mirror and cascode units
   * - w, l
     - um
     - mirror unit width and length
   * - ratios
     - tuple of numbers
     - output currents as multiples of the reference current
   * - cascode_w, cascode_l
     - um
     - cascode unit width and length
   * - ref_units
     - int, default 1
     - units of the reference branch; each ratio times this must be a whole number
   * - dummies
     - int, default 1
     - dummies at each end of both rows
   * - ring_width, kit
     - as for the pair
     -

.. list-table:: Ports of a mirror
   :header-rows: 1

   * - port
     - layer
     - net
   * - ref
     - met3
     - reference input, the mirror gates and the reference cascode drain
   * - vc
     - met3
     - cascode gates
   * - out1 ... outN
     - met3
     - output drains, in the order of ``ratios``
   * - s
     - met3
     - mirror sources
   * - b
     - met1
     - body, through the guard ring

The cascode gate must sit far enough above (NMOS) or below (PMOS) the reference gate to keep every mirror device in saturation. The benches use 0.2 V.

Layout check
------------

``make check-layout`` runs ``python -m guidra.checks.layout build/pins``. The pin lists name each cell and its primitive. Everything else is found in the GDS: the named cell is flattened on its own, without any parent, and its nets are traced from diffusion, poly, tap and contacts up to met3. A pair or mirror passes when one closed tap ring of its own encloses every gate, the ring's li and met1 are closed and contacted, the ring's kind suits the devices (an n-tap ring inside its n-well for p-channel devices), and every row of gates begins and ends with a dummy whose gate, source and drain are on the ring's net. A lone ring passes when its tap, li and met1 are each one closed loop with contacts and the port ``b`` is labelled on its met1. A missing or unreadable GDS or pin list, a cell missing from its GDS and an unknown primitive fail the run. On the nine instances of commit ccfad05 the check took 0.38 s to 0.48 s over three runs.

The planted cases in ``tests/cases/layout_cases.py`` are made by the tests from the generators. Each one below is rejected, and the fault ``no_guard_ring`` turns the check from pass to fail in ``signoff run signoff/primitives.toml``.

.. list-table::
   :header-rows: 1

   * - case
     - result
   * - ring removed from a pair (NMOS and PMOS) and from a mirror
     - rejected
   * - ring cut across one side by 5 nm and by one contact pitch (0.34 um)
     - rejected; a cut of zero width passes
   * - dummy missing at the left end, and at the right end, of a row
     - rejected, at that end only
   * - dummies drawn but not tied to the ring
     - rejected at both ends
   * - ring drawn only in a parent cell
     - rejected
   * - garbled or missing GDS, garbled or missing pin list, unknown primitive
     - the run fails

Instances
---------

Areas are the ``area_um2`` figures of ``signoff run signoff/primitives.toml`` in ``.ci/run`` on commit ccfad05. Every instance passed both DRC decks and extraction in that run, and every pair and mirror passed LVS. The lone rings hold no device, which ``signoff``'s LVS refuses. Their stand-in is ``make check-layout``, and they are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - fingers a side x W/L, or mirror units (um)
     - rows
     - area (um2)
   * - pair_nlvt_in
     - nfet_01v8_lvt
     - 4 x 8/2
     - 2 (ABBA, BAAB)
     - 582.18
   * - pair_n_small
     - nfet_01v8
     - 2 x 1/0.5
     - 1
     - 95.82
   * - pair_plvt
     - pfet_01v8_lvt
     - 2 x 5/2
     - 1
     - 256.93
   * - mirror_n_tail
     - nfet_01v8
     - units 2/2, cascodes 2/0.5; ref 1, outputs 4, 2, 2, 8, 8
     - 1 stack row
     - 1333.86
   * - mirror_p_load
     - pfet_01v8_lvt
     - units 2.5/4, cascodes 2.5/0.5; ref 2, outputs 2, 2
     - 1 stack row
     - 625.55
   * - mirror_n_1to1
     - nfet_01v8
     - units 1/1, cascodes 1/0.5; ref 2, output 2
     - 1 stack row
     - 158.88
   * - mirror_p_1to1
     - pfet_01v8_lvt
     - units 1/1, cascodes 1/0.5; ref 2, output 2
     - 1 stack row
     - 164.27
   * - ring_ptap
     - 
     - 
     - 
     - 29.70
   * - ring_ntap
     - 
     - 
     - 
     - 30.91

The input pair ``pair_nlvt_in`` is measured with the bench ``benches/pair_offset.sp`` on its extracted netlist: both drains held at VDD - 0.6 V, a 4 uA tail and the gates at 0.9 V. Over 40 fixed-seed mismatch samples at tt its input offset has a sigma of 0.873 mV (``signoff run signoff/primitives.toml``, commits 0673c52 and ccfad05), against 1.02 mV from the kit's pair figure of 8.2 mV um over the square root of 64 um2. The row ``input_pair_offset`` holds it at 1.25 mV, the 1.0 mV that the hand budget gives the pair plus 25 % for the spread of a 40-sample sigma.

``mirror_n_tail`` is the plan's NMOS tail and sink mirror: ``out1`` feeds the first-stage tail (4 uA), ``out2`` and ``out3`` the CMFB tails (2 uA each) and ``out4`` and ``out5`` the second-stage sinks (8 uA each). ``mirror_p_load`` gives the fixed share of the first-stage load, 1 uA a side. The benches ``benches/mirror_n_ratio.sp`` and ``benches/mirror_p_ratio.sp`` drive each extracted mirror with 1 uA, hold every output at VDD/2 and print the worst error against the ratio. The rows hold it at 1 %.

.. list-table:: Worst ratio error (%), ``.ci/run`` on commit ccfad05
   :header-rows: 1

   * - row
     - tt
     - ss_cold_low
     - ff_hot_high
     - limit
   * - tail_mirror_ratio
     - 0.041
     - 0.084
     - 0.036
     - 1
   * - load_mirror_ratio
     - 0.153
     - 0.018
     - 0.502
     - 1

The tail mirror printed 3.999 uA (tt), 3.998 uA (ss_cold_low) and 4.001 uA (ff_hot_high) on ``out1``, against 4 uA from the unit ratio.
