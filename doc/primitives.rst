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

Instances
---------

Areas are the ``area_um2`` figures of ``signoff run signoff/primitives.toml`` in ``.ci/run`` on commit 0673c52. Every instance passed both DRC decks and extraction in that run, and the three pairs passed LVS. The lone rings hold no device, which ``signoff``'s LVS refuses. Their stand-in is ``python -m guidra.checks.rings``, and they are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - fingers a side x W/L (um)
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

The input pair ``pair_nlvt_in`` is measured with the bench ``benches/pair_offset.sp`` on its extracted netlist: both drains held at VDD - 0.6 V, a 4 uA tail and the gates at 0.9 V. Over 40 fixed-seed mismatch samples at tt its input offset has a sigma of 0.873 mV (``signoff run signoff/primitives.toml``, commit 0673c52), against 1.02 mV from the kit's pair figure of 8.2 mV um over the square root of 64 um2. The row ``input_pair_offset`` holds it at 1.25 mV, the 1.0 mV that the hand budget gives the pair plus 25 % for the spread of a 40-sample sigma.
