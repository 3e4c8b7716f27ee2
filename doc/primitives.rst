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

Where a side of the inner box is under 0.63 um, the hole in the implant would be narrower than the kit's implant spacing of 0.38 um (psdm.1, nsdm.1), so the implant is drawn over the whole inner box.

Common-centroid pair
--------------------

``guidra.primitives.diff_pair.DiffPair`` places single-finger devices drawn by Magic's kit generator (guard off, gate contact on top) in ABBA rows. Odd rows are mirrored to BAAB, so both sides share the centroid in x and y. Every row ends in a dummy at each side, whose gate, source and drain are tied to the ring. Source and drain straps run down on met1 to met2 buses below each row (``s``, ``da``, ``db``), and gate straps run up to met2 buses above it (``ga``, ``gb``). One met3 rail per net joins the rows and carries the port label. The rails stand in the order ``ga``, ``da``, the sources, ``db``, ``gb``, so each side's rail is the mirror image of the other's about the cell's centre, which lets a block route the two sides as mirror images.

A shielded pair (``shield``) draws a rail on the ring's net between each gate rail and its drain rail, tied to the ring's lower and upper sides, and puts a source bus below and above the drain buses of each row. The gate buses of the row below then face a source bus and not a drain, and both drains have a source bus on one side and each other on the other (``da`` and ``db`` of ``pair_nlvt_in`` couple 8.43 and 8.58 fF to ``s`` on commit 5a896f8, against 6.33 and 8.69 fF with one source bus below them on commit 54a00a3). ``gate_exit = "bottom"`` labels the gate rails at their lower ends, so a block can lead the gates out below the cell while the drains and sources leave above it. ``pair_nlvt_in`` is drawn both ways, because ``fdota``'s inputs enter below it. Its extraction gives 3.02 fF between ``ga`` and ``da`` on commit cd7091e against 5.04 fF unshielded on commit 4eee0cd (``signoff extract signoff/primitives.toml pair_nlvt_in`` and ``python -m guidra.checks.capacitance pair_nlvt_in --couplings ga`` on each), and all of the 3.02 fF lies inside the fingers, between each gate and its own drain contacts as the kit's generator draws them. With the second source bus it is 2.76 fF (commit 5a896f8).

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
     - fingers of each side
   * - rows
     - int, default 1
     - ABBA rows, each holding 2 x fingers / rows devices of both sides, a multiple of four
   * - dummies
     - int, default 1
     - dummies at each end of every row, at least one
   * - split_source
     - bool, default False
     - a source port for each side (``sa``, ``sb``) in place of ``s``
   * - shield
     - bool, default False
     - a rail on the ring's net between each gate rail and its drain rail
   * - gate_exit
     - ``top`` or ``bottom``, default ``top``
     - the end of the rail where ``ga`` and ``gb`` are labelled
   * - ring_width
     - um, default 0.6
     - width of the guard ring
   * - kit
     - str, default ``sky130A``
     - process kit under ``PDK_ROOT``

An NMOS pair sits in a ``ptap`` ring and a PMOS pair in an ``ntap`` ring inside one n-well.

Where the ring alone leaves some diffusion beyond the kit's latch-up distance from a tap contact (LU.2, LU.3), as tall fingers in a wide row do, the pair is drawn with a tap fence of the ring's kind between every two columns, 0.42 um wide and 0.3 um from the diffusion on either side, joined to the ring in li, met1 and implant, with its tap 0.3 um short of the ring's tap. A diffusion counts as reached within 14.0 um of a ring contact in x and y (Magic's p-tap reach is 14.075 um), so a pair of 8 fingers of L = 1 um is fenced from W = 22.5 um, while Magic passes it without fences up to 24 um.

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
   * - sa, sb
     - met3
     - sources of side A and side B, in place of ``s`` when ``split_source`` is set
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
     - int, default 2
     - units of the reference branch; each ratio times this must be a whole number
   * - diode_units
     - int, 0 to 16, default 0
     - units of a second diode-connected branch on its own port ``diode``; none when 0
   * - mirrored
     - tuple of output names, in pairs, default none
     - outputs whose rails must be mirror images about the cell's centre; each pair takes the two places next to the rails before it, one either side
   * - dummies
     - int, default 1
     - dummies at each end of both rows
   * - rows
     - int, 1 or 2, default 1
     - tiers of buses, unit row and cascode row, stacked under one set of rails in one ring. In two tiers the lower one holds the first half of the one-row order and the upper one the same half reversed, so every branch must have an even unit count and keeps its centroid in x and y. A tap strip of the ring's kind runs between the tiers and is joined to the ring's sides in li and met1, because with the stacking below the middle rows of ``mirror_n_tail`` lie farther than the kit's 15 um latch-up distance from the ring (80 LU.2 marks in ``signoff run signoff/primitives.toml --only drc`` without the strip). Where the ring and the strip still leave a diffusion out of reach, as in tall units or a long row, the mirror is drawn again with a tap fence between every two columns, as the pair is, and the fences leave their contacts to the strip where they cross it.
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
   * - diode
     - met3
     - only with ``diode_units``: gates of the diode branch's units and its cascode drain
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

The diode branch is drawn as a copy of the reference branch on its own nets, so the two diodes match in unit, cascode and place. Its units share the centroid with every other branch, and their gates run on a met2 bus of their own below the reference gate bus. It mirrors nothing in the cell. A mirror without it has no ``diode`` port, and its pin list names no ``diode_units``. Only one branch may have an odd unit count, so with an odd reference ``diode_units`` must be even.

Between the two rows the met2 buses are stacked 0.7 um apart and as long as the row. Most of a bus's capacitance is to the buses on either side of it, so the nets of a matched pair (the mirrored outputs, and ``ref`` with ``diode`` where they have as many units) are stacked so that each has the partner of the other's neighbour beside it. The stack starts with ``s`` and the unpaired branches. ``ref`` and ``diode`` of a matched pair follow between two ``s`` buses. The mirrored outputs then nest between two more ``s`` buses, as ``out3 out2 out6 out7 out4 out5`` in ``mirror_n_tail``, where the pair with the most units lies innermost because a lower net's cascode straps cross the buses up to its partner. A mirror without pairs keeps the order ``s``, ``ref``, ``diode``, outputs, with a closing ``s`` bus above the last output where that output has the ratio of another. The rails follow the same rule. A matched pair's rails stand either side of the middle, and an ``s`` rail closes the middle on both sides, so the innermost outputs have ``s`` beside them, and in ``mirror_p_cmfb`` the order is ``out1 s ref vc diode s out2``. The table gives the couplings of each pair before and after this stacking (``signoff extract signoff/primitives.toml`` and ``python -m guidra.checks.capacitance CELL --couplings NETS`` on commits 54a00a3 and 5a896f8).

.. list-table:: Couplings of matched nets in the mirrors (fF)
   :header-rows: 1

   * - cell
     - pair
     - neighbour
     - 54a00a3
     - 5a896f8
   * - mirror_p_load
     - out4 / out5 (``x1`` / ``x2``)
     - s
     - 0.34 / 11.14
     - 11.29 / 11.31
   * -
     -
     - out3 (``nref``)
     - 9.42 / 0.24
     - 0.23 / 0.24
   * - mirror_p_cmfb
     - out1 / out2 (``x1`` / ``x2``)
     - s
     - 0.36 / 7.07
     - 7.24 / 7.24
   * -
     -
     - diode / ref against ref / diode
     - 5.87 / 0.53
     - 0.69 / 0.53
   * -
     - ref / diode (``ns`` / ``nv``)
     - s
     - 9.92 / 2.44
     - 11.93 / 9.80
   * -
     -
     - b
     - 14.09 / 10.10
     - 14.26 / 10.24
   * - mirror_n_tail
     - out2 / out4 (``t1a`` / ``t2a``)
     - out1 (``tail``)
     - 14.96 / 0.65
     - 0.65 / 0.65
   * -
     -
     - s
     - 0.26 / 3.00
     - 3.65 / 3.65
   * -
     - out6 / out7 (``outp`` / ``outn``)
     - out5 / out3 (``t2b`` / ``t1b``)
     - 14.70 / 0.34
     - 1.15 / 0.34
   * -
     -
     - out8 (``vcp``)
     - 1.30 / 15.62
     - 0.45 / 0.45

``ref`` and ``diode`` of ``mirror_p_cmfb`` still differ by 2.1 fF to ``s`` and 4.0 fF to ``b``. Their buses now have the same neighbours, and the difference comes from the gates, because ``ref`` is the gate of 8 units (its own 4 and the 2 of each output) and ``diode`` of its own 4 only, each with its gate strap and poly over the n-well. The routing-symmetry check therefore holds ``ref`` and ``diode`` to their totals only and not neighbour by neighbour.

The table gives the extracted capacitance of every port of the two PMOS mirrors of ``fdota``, to every other net and the substrate, from ``signoff extract signoff/primitives.toml mirror_p_load mirror_p_cmfb --to build/extracted`` and ``python -m guidra.checks.capacitance mirror_p_load mirror_p_cmfb`` on three commits: 012d9f0 before the diode branch, 5badc70 with it, and 4451544 with the closing bus. ``tests/test_port_capacitance.py`` holds the outputs to ``x1`` and ``x2`` of each mirror within 2 % or 1 fF of each other.

.. list-table:: Port capacitance (fF)
   :header-rows: 1

   * - cell
     - port
     - 012d9f0
     - 5badc70
     - 4451544
   * - mirror_p_load
     - ref
     - 77.52
     - 77.52
     - 77.89
   * -
     - vc
     - 25.44
     - 25.44
     - 25.62
   * -
     - out1
     - 27.71
     - 27.71
     - 28.13
   * -
     - out2
     - 27.55
     - 27.55
     - 27.96
   * -
     - out3
     - 27.42
     - 27.42
     - 27.82
   * -
     - out4 (``x1``)
     - 27.35
     - 27.35
     - 27.69
   * -
     - out5 (``x2``)
     - 22.58
     - 22.58
     - 27.70
   * -
     - s
     - 30.99
     - 30.99
     - 48.05
   * -
     - b
     - 407.47
     - 407.47
     - 421.08
   * - mirror_p_cmfb
     - ref (``ns``)
     - 35.87
     - 45.53
     - 46.14
   * -
     - diode (``nv``)
     - 
     - 40.60
     - 41.25
   * -
     - vc
     - 14.57
     - 20.39
     - 20.57
   * -
     - out1 (``x1``)
     - 13.85
     - 18.42
     - 18.79
   * -
     - out2 (``x2``)
     - 11.88
     - 15.57
     - 18.70
   * -
     - s
     - 16.87
     - 24.21
     - 34.44
   * -
     - b
     - 155.27
     - 232.55
     - 240.64

Together the two mirrors put 41.20 fF on ``x1`` and 34.46 fF on ``x2`` at 012d9f0, and 46.48 and 46.40 fF at 4451544. The diode branch lengthens the row of ``mirror_p_cmfb`` from 8 to 12 active columns, which adds about 5 fF to each of ``x1`` and ``x2``. ``ref`` carries 4.9 fF more than ``diode``, most of it to ``s`` and ``b``. At 4451544 its drain bus lay on the source bus, and the rest comes from the gates of the output units, which ``ref`` drives and ``diode`` does not (see the stacking above). The ``b`` figures hold the ring's capacitance to the substrate.

Resistor ratio array
--------------------

``guidra.primitives.res_ratio_array.ResRatioArray`` places identical straight ``res_xhigh_po`` units from Magic's generator side by side in one row, with a dummy unit at both ends whose terminals are tied to the ring. Each branch joins its units in metal, in parallel or in series. A series branch alternates its units' direction, so every join stays on one side of the row. Each terminal is strapped on met1 to a met2 track above or below the row, and every port has a met3 rail.

.. list-table::
   :header-rows: 1

   * - parameter
     - type
     - meaning
   * - name
     - str
     - cell name
   * - width
     - ``0p35``, ``0p69``, ``1p41``, ``2p85``, ``5p73``
     - kit width variant of every unit
   * - l
     - um, at least 0.51
     - unit length
   * - branches
     - tuple of ``ResBranch(name, units, joined, a, b)``
     - units of a branch, ``series`` or ``parallel``, between nets ``a`` and ``b``
   * - order
     - tuple of branch names, optional
     - column order of the units; by default each half is interleaved and mirrored about the centre, which allows one branch with an odd unit count
   * - ports
     - tuple of net names, optional
     - port order of the subcircuit
   * - mirrored
     - tuple of branch names in pairs, optional
     - branches whose nets must see the same neighbours; the two of a pair need equal units and joining
   * - dummies, body, ring_width, kit
     - 1, ``vss``, 0.6, ``sky130A``
     - dummies at each end, name of the ring's port, ring width, kit

The ring is a p-tap ring on ``body``, which is also the third terminal of every unit. No metal of the array's own wiring crosses a unit's body. A port net whose tracks all lie above the row gets its met3 rail above it, with the pin at the rail's top, and one whose tracks all lie below gets its rail below, with the pin at the rail's bottom. A net with tracks on both sides (``inp`` and ``inn`` in ``fdota_rnet``) crosses the row on a met3 rail 0.8 um beyond the end dummy, the first such net at the left end and the next at the right, and its met2 tracks are run out to that rail. The dummies' ties to the ring start at the ends of their bodies.

Units under 0.51 um are refused (P+poly.1a), because Magic reads 0.08 um at either end of the kit's unit as contact head and the body left between the heads must be 0.35 um long. At 0.5 um every width fails the rule, and the kit's generator draws 0.505 um as 0.51 um.

The tracks on each side of the row are stacked outward in the order the columns first reach them. In an array with ``mirrored`` pairs, the nets of the pairs (both ends of each branch and each series join, as ``inp`` with ``inn``) nest between two tracks on ``body`` instead, the pair with the most straps innermost, so each net of a pair has the partner of the other's neighbour beside it and neither the row nor the ring lies beside one of them alone. The ``body`` tracks run on over the end dummies and are strapped to their terminals. ``fdota_rnet`` pairs ``r1p`` with ``r1n`` and ``r2p`` with ``r2n``, and ``res_cmdeg`` ``p`` with ``n``. Before the pairs were nested (commit 54a00a3) ``vip`` of ``fdota_rnet`` lay beside ``inn`` with 5.25 fF and ``vin`` beside a join of ``r2p``, and ``outp`` and ``outn`` differed by 3.0 fF to ``vss``. On commit 5a896f8 ``vip`` couples 0.27 fF to ``inn`` and ``vin`` 0.20 fF to ``inp``, and ``outn`` and ``outp`` 6.92 and 7.82 fF to ``vss``.

Cap array
---------

``guidra.primitives.cap_array.CapArray`` places ``cap_mim_m3_1`` units from Magic's generator on a grid, with a core of two branches (A and B) that must share the centroid and one full ring of dummy units around it. The dummies have both plates tied together and to the ring. Branch A is wired from each unit to the channel below its row and branch B to the channel above, the top plate on met4 and the bottom plate on met3. The tracks of A run to met4 and met3 rails on the left, those of B to rails on the right. Every rail spans the tracks of both branches, so the two sides are mirror images in length and a block can leave both at the same heights. Tracks stay 1.3 um from the units, because capm must be 1.34 um from met3 of another net.

.. list-table::
   :header-rows: 1

   * - parameter
     - type
     - meaning
   * - name
     - str
     - cell name
   * - w, l
     - um, 2 to 30
     - unit plate size
   * - core
     - tuple of strings of ``A`` and ``B``
     - branch of every core unit, row by row
   * - body, ring_width, kit
     - ``vss``, 0.6, ``sky130A``
     - name of the ring's port, ring width, kit

.. list-table:: Ports of a cap array
   :header-rows: 1

   * - port
     - layer
     - net
   * - topa, topb
     - met4
     - top plates of branch A and B
   * - bota, botb
     - met3
     - bottom plates of branch A and B
   * - vss
     - met1
     - the ring and every dummy

The schematic names the top plate first, as the kit's model does.

pnp array
---------

``guidra.primitives.pnp_array.PnpArray`` places ``pnp_05v5`` bodies from Magic's generator (the kit's fixed device through ``magic::gencell``) on a square grid at the step of the unit's collector ring (6.44 um for ``W3p40L3p40``), so neighbours share their collector ring. The centre block holds the pair: its middle unit is ``one`` and the other units of the block are ``eight``, so a block of side ``centre`` gives a ratio of 1 to centre² - 1 (1:8 at 3, 1:24 at 5). Every unit outside the centre block is a dummy whose emitter and base are tied to the ring. Emitters and bases run on met1 to met2 buses between the rows and to met3 rails.

.. list-table::
   :header-rows: 1

   * - parameter
     - type
     - meaning
   * - name
     - str
     - cell name
   * - size
     - ``W3p40L3p40`` or ``W0p68L0p68``
     - emitter size of the kit's device
   * - rows, columns
     - odd int, default 5
     - grid size
   * - centre
     - odd int, default 3
     - side of the centre block, at least 3 and two less than the grid
   * - ring_width, body, kit
     - 0.6, ``vss``, ``sky130A``
     - ring width, name of the ring's port, kit

.. list-table:: Ports of a pnp array
   :header-rows: 1

   * - port
     - net
   * - e1
     - emitter of the centre unit
   * - e8
     - emitters of the other units of the centre block, eight at ``centre = 3``
   * - bas
     - bases of every unit of the centre block
   * - vss
     - collectors, which are the substrate and the ring

Device row
----------

``guidra.primitives.device_row.DeviceRow`` places single-finger devices of one kit model in one row, in the order given, each with its own W, L and nets. The bodies come from Magic's kit generator (guard off, gate contact on top). Their diffusions stand 0.6 um apart whatever their length, and their gates are centred on one line. The row ends in dummies at both sides, copies of the device next to them with gate, source and drain tied to the ring. Source and drain straps run down on met1 to met2 buses below the row, one bus for each net, and gate straps run up to buses above it. Each bus runs from its outermost strap to the met3 rail of its net. The rails stand side by side over the middle of the row and carry their port labels at their top ends, so every port can be reached from above on met3. An NMOS row sits in a ``ptap`` ring and a PMOS row in an ``ntap`` ring inside one n-well.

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
     - kit device of every device in the row
   * - devices
     - tuple of ``RowDevice(name, w, l, d, g, s)``, 1 to 32
     - devices from left to right, with W and L in um (the kit minimum of the device up to 50 and 20 um) and their drain, gate and source nets
   * - inner
     - tuple of net names, default empty
     - nets that stay inside the row, each on two device terminals or more
   * - dummies
     - int, default 1
     - dummies at each end, 1 to 4
   * - ring_width, kit
     - 0.6, ``sky130A``
     - ring width, kit

A row with a device out of the ring's latch-up reach is drawn with a tap fence between every two columns, as the pair is, and its diffusions then stand 1.02 um apart.

A net named in ``inner`` is no port. It joins devices inside the row, as the nodes of a series stack do, and keeps its buses. It is given an unlabelled rail only where it is both a gate and a source or drain. Net names follow the rule of cell names, and ``b``, the names that Hdl21 keeps for itself and the generator's instance names (``m_NAME_cN``) are refused. A device with its drain and source on one net is refused too.

The schematic holds the active devices only. LVS drops devices whose terminals all sit on one net, so the dummies of the layout need no counterpart, and a block that takes its devices from rows simulates the same devices as before.

Devices joined through inner nets, and devices on the same port nets, form one branch. All devices of a branch must share one name, and devices of one name must form one branch, so the pin list can name each branch. The pin list gives every branch's centroid offset in um, because devices of different length have no common pitch.

.. list-table:: Ports of a device row
   :header-rows: 1

   * - port
     - layer
     - net
   * - every net of the devices outside ``inner``
     - met3
     - in the order in which the devices first name them, drain, gate and source of each
   * - b
     - met1
     - body, through the guard ring; dummies are tied to it

``fdota`` draws every device outside the other primitives in seven device rows, apart from the four ``cmfb_vocm_load`` diodes, which are to join ``mirror_p_cmfb``. The nets of the rows carry the names of the amplifier's own nets, and ``fdota`` ties each row port to the net of the same name and the ring to ``vss`` or ``vdd``. The schematic gives the same figures with the rows as it gave with discrete devices: 31.445 uA of supply current and 69.879 dB of open-loop gain at tt, both before and after (``signoff sim signoff/fdota.toml supply openloop --schematic --corner tt`` on commits 012d9f0 and d52d142). In ``signoff run signoff/fdota.toml`` on the same commits the other corners moved by at most 0.0033 dB, 0.03 deg and 0.015 us (start-up at ss_cold_low, 7.055 us before and 7.040 us after), because ngspice orders the flattened devices differently and the loop benches start from more node hints (``doc/fdota.rst``, Simulator notes). The new order also changes every mismatch sample's draw, and the 40 samples at tt gave an offset sigma of 1.388 mV against 1.275 mV before.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - devices, left to right (W/L in um)
   * - row_bias
     - nfet_01v8_lvt
     - the beta multiplier's 1:4 units, 4/2 each, in the order wide, wide, diode, wide, wide, so both branches share one centroid
   * - row_sense
     - nfet_01v8_lvt
     - start_sense 16/1
   * - row_n_left
     - nfet_01v8
     - invert_n 0.42/0.15, cascode_bias_n 1/4, the ``vcn`` switch 0.42/0.15
   * - row_n_right
     - nfet_01v8
     - the ``nb`` switch 0.42/0.15, start_pull 1/1, start_pull_cascode 1/1, start_reset 0.42/0.5, the ``nref`` switch 0.42/0.15
   * - row_p_left
     - pfet_01v8
     - switches of ``pbias`` and ``vcp``, invert_p and vocm_switch, 1/0.15 each
   * - row_p_right
     - pfet_01v8
     - start_charge (four devices of 0.42/8 in series from ``vdd`` to ``start``), the ``ns`` and ``nv`` switches; the switches are 1/0.15
   * - row_switch_x
     - pfet_01v8
     - one switch 1/0.15 on its port ``x``, placed twice in ``fdota``, for ``x1`` and mirrored for ``x2``
   * - row_cascode_p
     - pfet_01v8_lvt
     - cascode_bias_p 2/8

The ``x1`` and ``x2`` switches are two instances of ``row_switch_x``, the second mirrored, so that their pins are mirror images about the amplifier's axis as the wiring of ``x1`` and ``x2`` must be.

Ranges
------

Every primitive checks its parameters against the bounds below when it is made, before any file is written. The numeric bounds are those that each class's ``limits()`` returns, and ``tests/test_parameters.py`` holds every refusal to them. The upper bounds keep one cell under 0.25 mm² (``MAX_CELL_AREA_UM2`` in ``guidra/pdk.py``), and the same tests build the largest cell of each primitive and hold its bounding box to that area.

Every length and width in um must lie on the kit's 5 nm grid. This covers device W and L, cascode W and L, the resistor unit's ``l``, the plate's ``w`` and ``l``, every ring width and the inner box of a lone ring. The layout is drawn on that grid while the schematic takes the value as given, so an off-grid value would give a layout and a schematic of different sizes. A value counts as on the grid when it lies within 1e-9 um of a multiple of 0.005 um, so that 0.15 written as a float passes. Any other value is refused with a message such as ``L = 0.152 um is off the 5 nm grid``.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - primitive
     - parameter
     - range
   * - every one
     - ``name``
     - letters, digits and underscores, starting with a letter, at most 64 characters, not the name of a kit device body (``sky130_...``, ``nfet_01v8_w...``, ``res_xhigh_po_...``)
   * - every one
     - ``ring_width`` (``width`` of a lone ring)
     - 0.41 to 2.0 um
   * - pair, mirror, device row
     - ``w``, ``cascode_w``, each device's ``w``
     - 0.42 um (the kit minimum of every device) to 50 um
   * - pair, mirror, device row
     - ``l``, ``cascode_l``, each device's ``l``
     - 0.15 um (0.35 um for ``pfet_01v8_lvt``) to 20 um
   * - pair, mirror, resistor array, device row
     - ``dummies``
     - 1 to 4
   * - ``diff_pair``
     - ``fingers``
     - even, 2 to 32 for each side
   * - ``diff_pair``
     - ``rows``
     - 1 to 8, with 2 x ``fingers`` / ``rows`` a multiple of four
   * - ``cascode_mirror``
     - ``ref_units``
     - 1 to 16, default 2
   * - ``cascode_mirror``
     - ``diode_units``
     - 0 to 16, default 0
   * - ``cascode_mirror``
     - ``ratios``
     - 1 to 16 outputs, each from 1/``ref_units`` to 16 and a whole number of units against ``ref_units``
   * - ``cascode_mirror``
     - unit counts
     - at most 64 units with the reference and the diode branch, and at most one branch with an odd count
   * - ``cascode_mirror``
     - ``rows``
     - 1 or 2, and 2 only with an even unit count in every branch
   * - ``cascode_mirror``
     - ``mirrored``
     - up to 16 outputs, in pairs
   * - ``res_ratio_array``
     - ``mirrored``
     - branch names in pairs, each pair of equal units and joining
   * - ``res_ratio_array``
     - ``l``
     - 0.51 to 200 um, in steps of 10 nm (P+poly.1a below 0.51 um, and the kit's generator snaps each half of the body to 5 nm)
   * - ``res_ratio_array``
     - ``branches``
     - 1 to 8 branches of 1 to 64 units, at most 64 units in all, and an ``order`` when more than one branch has an odd count
   * - ``cap_array``
     - ``w``, ``l``
     - 2 to 30 um, the kit's range
   * - ``cap_array``
     - ``core``
     - 1 to 8 rows of 1 to 8 units, branches A and B on one centroid
   * - ``pnp_array``
     - ``rows``, ``columns``
     - odd, 5 to 15
   * - ``pnp_array``
     - ``centre``
     - odd, 3 to 13 and at most two less than ``rows`` and ``columns``
   * - ``guard_ring``
     - ``inner``
     - sides of 0.5 to 400 um, every coordinate from -400 to 400 um
   * - ``device_row``
     - ``devices``
     - 1 to 32 devices; devices of one name form one branch (the same nets, or joined by inner nets)
   * - ``device_row``
     - ``inner``
     - nets on two device terminals or more, which are then no ports

``fingers`` counts the devices of one side. A row of a pair holds 2 x ``fingers`` / ``rows`` devices of both sides in ABBA groups, the odd rows turned to BAAB, so that number must be a multiple of four. Two fingers fill one row, and six fill one row or three. ``split_source`` gives each side a source of its own: the sources of side A are strapped to their own buses and rail, port ``sa``, and those of side B to port ``sb``, and there is no port ``s``. A block can then feed each side from its own current and degenerate the pair between the two, as ``fdota`` does with ``pair_nlvt_cm`` and ``res_cmdeg``.

A mirror's row is mirrored about its centre, so a branch with an odd unit count must take the centre column, and only one branch may have one. The reference and the diode branch count as branches. A plain 1:1 mirror (``ratios=(1,)``) at ``ref_units = 1`` would have two branches of one unit and is refused. ``ref_units`` therefore defaults to 2, which draws that mirror with two units in each branch. For the same reason ``ratios=(0.5, 0.5)`` needs 4 reference units, as in ``mirror_p_cmfb``.

A pnp array's ``centre`` sets the ratio of its pair to 1 : centre² - 1, which is 1:8 at 3, 1:24 at 5 and 1:168 at 13. The port of the larger side keeps the name ``e8`` whatever the ratio.

Range cells
~~~~~~~~~~~

``guidra/ranges.py`` holds 30 cells at the edges of these ranges. Each numeric parameter is held at its lower and its upper bound, every MOS device appears in a pair, a mirror and a device row, every resistor width, pnp size and ring kind is drawn, and every count that may be odd or even is drawn both ways. Edges are combined in one cell where they do not add area together, so the largest cell stays under 0.025 mm². ``tests/test_ranges.py`` holds the list to every ``limits()`` and builds eight of the cells. ``make views`` builds them all into ``build/ranges``, ``make check-layout`` runs the layout check on that folder, and ``signoff run signoff/ranges.toml --only drc,lvs,pex``, which ``.ci/run`` runs beside the other two configurations, runs DRC, LVS and extraction on them. The range cells have no benches, so the run ends in ``SIGNOFF PARTIAL`` when those three pass.

``signoff run signoff/ranges.toml --only drc,lvs,pex`` took 58 s on two cores (``taskset -c 6,7``) on commit 458ce80. Every cell passed DRC, extraction and the layout check, and every cell but the lone rings passed LVS. The lone rings hold no device and are listed in ``signoff/pending``, as the library's rings are. On commit e8dd34c, before the fences, the filled implant holes and the bound of 0.51 um, seven of them failed DRC: LU.2 in ``edge_pair_n_max`` (20 places) and ``edge_pair_nlvt_wide`` (10), LU.3 in ``edge_mirror_p_max`` (20) and ``edge_row_p_max`` (32), P+poly.1a in ``edge_res_0p35_min`` at l = 0.5 um (3), and psdm.1 and nsdm.1 in the two smallest rings.

.. list-table:: Range cells, ``signoff run signoff/ranges.toml --only drc,lvs,pex`` on commit 458ce80
   :header-rows: 1
   :widths: 24 46 12 18

   * - cell
     - edges
     - area (um2)
     - DRC
   * - edge_pair_n_min
     - ``nfet_01v8`` 0.42/0.15, 2 fingers, 1 row, 1 dummy, ring 0.41 um
     - 67.122
     - passes
   * - edge_pair_n_max
     - ``nfet_01v8`` 50/20, 2 fingers
     - 7460.2
     - passes
   * - edge_pair_nlvt_wide
     - ``nfet_01v8_lvt`` 30/1, 8 fingers, a source for each side
     - 1822.6
     - passes
   * - edge_pair_p_fingers
     - ``pfet_01v8`` 0.42/0.15, 32 fingers in 8 rows, 4 dummies, ring 2.0 um, a source for each side, shielded, gates labelled below
     - 1638.6
     - passes
   * - edge_pair_plvt_rows
     - ``pfet_01v8_lvt`` 1/0.35, 6 fingers in 3 rows, 3 dummies
     - 337.96
     - passes
   * - edge_mirror_n_min
     - ``nfet_01v8`` units and cascodes 0.42/0.15, 1 reference unit, ratio 16, ring 0.41 um
     - 239
     - passes
   * - edge_mirror_nlvt_counts
     - ``nfet_01v8_lvt`` 0.42/0.15, 16 reference and 16 diode units, 16 outputs of 1/8 (64 units), 2 rows, every output mirrored, 4 dummies, ring 2.0 um
     - 2780.3
     - passes
   * - edge_mirror_p_max
     - ``pfet_01v8`` units and cascodes 50/20, plain 1:1 at the default ``ref_units``
     - 14293
     - passes
   * - edge_mirror_plvt_ratio
     - ``pfet_01v8_lvt`` 0.42/0.35, ratios 1/2 and 16 against 2 reference units, 2 dummies
     - 626.25
     - passes
   * - edge_mirror_n_diode
     - ``nfet_01v8``, a diode branch of 3 units beside even branches, 3 outputs, 3 dummies
     - 907
     - passes
   * - edge_res_0p35_min
     - ``0p35``, l 0.51 um, one unit, 1 dummy, ring 0.41 um
     - 81.931
     - passes
   * - edge_res_5p73_long
     - ``5p73``, l 200 um, two parallel branches, 4 dummies, ring 2.0 um
     - 19520
     - passes
   * - edge_res_1p41_units
     - ``1p41``, one series branch of 64 units
     - 10237
     - passes
   * - edge_res_2p85_branches
     - ``2p85``, 8 branches of 2 units, series and parallel, all mirrored, 2 dummies
     - 2427.1
     - passes
   * - edge_res_0p69_order
     - ``0p69``, branches of 3 and 1 units in a given order, own port order and body, 3 dummies
     - 444.83
     - passes
   * - edge_cap_min
     - plates 2 x 2 um, a core of one row (ABBA), ring 0.41 um
     - 859.91
     - passes
   * - edge_cap_max
     - plates 30 x 30 um, a core of one column, ring 2.0 um
     - 24454
     - passes
   * - edge_cap_core
     - plates 3 x 2 um, a core of 8 x 8
     - 5198.3
     - passes
   * - edge_cap_odd
     - plates 2.5 x 4.5 um, a core of 3 x 3
     - 1926.4
     - passes
   * - edge_pnp_min
     - ``W3p40L3p40``, 5 x 5, centre 3, ring 0.41 um
     - 1206.2
     - passes
   * - edge_pnp_max
     - ``W0p68L0p68``, 15 x 15, centre 13, ring 2.0 um
     - 3783.5
     - passes
   * - edge_pnp_wide
     - ``W0p68L0p68``, 5 x 15
     - 1262.9
     - passes
   * - edge_ring_ptap_min
     - ``ptap``, inner box 0.5 x 0.5 um, width 0.41 um
     - 2.4649
     - passes
   * - edge_ring_ntap_min
     - ``ntap``, inner box 0.5 x 0.5 um, width 0.41 um
     - 2.8224
     - passes
   * - edge_ring_ptap_long
     - ``ptap``, inner box 400 x 2 um reaching x = -400 um, width 2.0 um
     - 2526.6
     - passes
   * - edge_ring_ntap_long
     - ``ntap``, inner box 2 x 400 um reaching x = y = 400 um, width 1.0 um
     - 1754.3
     - passes
   * - edge_row_n_min
     - ``nfet_01v8``, one device 0.42/0.15, 1 dummy, ring 0.41 um
     - 31.796
     - passes
   * - edge_row_p_max
     - ``pfet_01v8``, one device 50/20, 4 dummies, ring 2.0 um
     - 11618
     - passes
   * - edge_row_nlvt_many
     - ``nfet_01v8_lvt``, 32 devices 0.42/0.15 in 8 series legs of four
     - 1377.9
     - passes
   * - edge_row_plvt_mixed
     - ``pfet_01v8_lvt``, devices 0.42/0.35, 0.42/20 and 50/0.35, 3 dummies
     - 2236
     - passes

LU.2 and LU.3 are Magic's latch-up rules, which want every diffusion within 15 um of a tap of the other type. Magic reports P+poly.1a as a ``res_xhigh_po`` body narrower than 0.35 um. psdm.1 and nsdm.1 are KLayout's 0.38 um implant spacing, and the implant of a ring reaches 0.125 um into a 0.5 um inner box from each side, which left 0.25 um. The own cells of ``tests/cases/latchup`` (the failing cells of the fourth design review and cells at each new bound, mirrors of 50/20 and of 20/1 in a row of 20 columns among them) pass DRC, LVS and extraction in ``tests/test_latchup.py``.

Layout check
------------

``make check-layout`` runs ``python -m guidra.checks.layout build/pins``. The pin lists name each cell, its primitive and its branches. Everything else is found in the GDS: the named cell is flattened on its own, without any parent, and its nets are traced from diffusion, poly, tap and contacts up to met5. Net names come from the labels drawn in the cell itself, never from its subcells, because the kit's pnp body carries labels of its own. Transistor gates, resistor bodies (poly under the resistor marker), MiM plates (capm) and pnp emitters are the devices, and a device whose terminals are all on the ring's net is a dummy.

A pair, mirror, resistor array or device row passes when one closed tap ring of its own encloses every device, the ring's li and met1 are closed and contacted, the ring's kind suits the devices (an n-tap ring inside its n-well for p-channel devices), and every row of devices begins and ends with a dummy whose terminals are all on the ring's net. A cap or pnp array passes when its own ring encloses it, its units fill a grid, and every unit of the grid's outer ring is a dummy tied to the ring. A lone ring passes when its tap, li and met1 are each one closed loop with contacts and the port ``b`` is labelled on its met1. Every pair, mirror, array and device row must also keep the rules below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - rule
     - what is held
     - bound
   * - common centroid
     - The active devices are grouped into branches by their drawn nets. Devices joined by an unlabelled net (a cascode stack, a series chain) are one branch, named by the set of labelled nets it reaches. Each branch must match one entry of the pin list's ``branches`` with the same nets and number of devices. The centroid of every branch, taken from the first branch's centroid, must equal the entry's ``offset``. A pair, a cap array and a pnp array must give an offset of zero for every branch.
     - 0.05 of the unit pitch in x and in y, 0.05 um in a device row
   * - unit size
     - Every device of a matched set, dummies included, has the width, length and area of the most common size in the set. A matched set is the whole cell, but for a mirror, whose unit and cascode rows differ, each row. In a device row, whose devices differ, each end dummy has the size of the device next to it.
     - equal to 5 nm
   * - dummy place
     - Each end dummy of a row sits one row pitch from its neighbour and on the line of the row's active devices. In a device row the gap between the gates of an end dummy and its neighbour equals the median gap between the active gates, and in a row of one active device the dummies on its two sides stand at equal gaps. In a cap or pnp array every unit sits on its column and row line, and the lines are evenly spaced.
     - equal to 5 nm
   * - ring contacts
     - Along every side of the ring, licon on the tap under li and mcon under li and met1 leave no stretch without a contact. Lone rings are held to it too.
     - 2 um
   * - resistor bodies
     - No li, met1 to met5 or capm of a net other than the unit's own two terminals lies over a ``res_xhigh_po`` body. The end pads that the kit's generator draws for a unit reach slightly over the ends of its body, and a strap of the unit's own terminal may lie over it too.
     - none
   * - completeness
     - Every GDS in the build has a pin list of the same name, and every pin list names its own cell.
     - none

The unit pitch is measured in the drawing. In x it is the median step between neighbouring active devices of a row. In y it is the step between rows of the same unit size where a cell has several (two ABBA rows, or a grid), and otherwise the x pitch. A missing, truncated or unreadable GDS or pin list, a pin list without readable branches, a cell missing from its GDS and an unknown primitive fail the run. On the twenty instances of commit 567e1d4 the check took 6.6 s to 6.7 s over three runs on one core.

The pin list's ``branches`` are written by each generator from its own pattern. Each entry gives the branch name, its labelled nets, its number of devices and its centroid offset from the first branch in unit pitches (x, y). In the library, every pair, mirror and cap or pnp array gives zero. ``fdota_rnet`` gives r1p, r2p, r1n and r2n offsets of 0, 0, 1 and 1 pitch in x, because each side's R1 and R2 share one centroid and the sides alternate unit by unit. ``res_cmdeg`` gives its n units 1 pitch from its p units. A device row gives its offsets in um, and ``row_bias`` gives zero for its diode against its wide units. A change of pattern therefore shows in the committed pin list as a diff.

The planted cases are made by the tests, from the generators, from copies of the library's own built cells (``pair_nlvt_in``, ``cap_4x4``, ``res_cmdeg``, ``mirror_n_1to1``, ``mirror_p_cmfb``, ``pnp_1to8``) and from small case cells. A layout-only case redraws the cell under a patch and keeps the pin list of the clean generator. The helpers are in ``tests/cases/layout_cases.py`` and ``tests/cases/placement_cases.py``. Each case below gives the stated result, and the fault ``no_guard_ring`` turns the check from pass to fail in ``signoff run signoff/primitives.toml``.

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
   * - cap array with its ring removed, with one corner unit deleted, or with its dummies untied
     - rejected
   * - pnp array with its ring removed or with one corner unit deleted
     - rejected
   * - ring drawn only in a parent cell
     - rejected
   * - ring removed from a small NMOS and a small PMOS device row
     - rejected
   * - dummy missing at the left end, and at the right end, of both small device rows
     - rejected, at that end only
   * - ``row_bias`` redrawn with its diode at the left end, in the layout only
     - rejected, 7.95 um (2.5 steps of 3.18 um) off centroid
   * - ``row_p_right``'s pin list giving its series stack three devices
     - rejected; the four drawn devices are one branch through the inner nets
   * - an end dummy of a small device row 10 nm wider than the device next to it, at the left and at the right end
     - rejected, that dummy only
   * - an end dummy of a small device row moved 0.3 um away, 5 nm out and 5 nm in
     - rejected against the 1.18 um gate gap; in place passes
   * - a dummy of ``row_sense`` moved 5 nm out and 5 nm in
     - rejected, the two ends no longer equal; in place passes
   * - garbled GDS and garbled or truncated pin list of a device row
     - the run fails
   * - ``pair_nlvt_in`` redrawn with both rows BABA, and with both rows AABB, in the layout only
     - rejected, 1 and 2 pitches off centroid; rows AABB and BBAA (a crossed quad) pass
   * - ``cap_4x4`` redrawn with both A units on one side
     - rejected, 1 pitch off in x
   * - ``mirror_n_1to1``, ``res_cmdeg`` and ``pnp_1to8`` redrawn with their branches moved (the pnp's single unit to a corner of the centre block)
     - rejected
   * - ``mirror_p_cmfb`` redrawn with two units of its diode branch swapped with their reference neighbours
     - rejected, the diode branch 1 pitch off in x
   * - one unit of a small pair moved by 0.08 and by 0.12 of the pitch, on side A and on side B
     - its side's centroid moves by 0.04 (passes the centroid rule) and 0.06 (rejected)
   * - pin list giving a pair branch an offset; ``res_cmdeg``'s pin list giving 0.94, 0.96 and 1.06 pitch for its 1 pitch; a branch's nets renamed in the pin list, first or second
     - rejected; 0.96 passes, 0.94 and 1.06 are rejected
   * - one ``pair_nlvt_in`` finger 2 % wider about its centre; one finger notched at the gate with an unchanged outline
     - rejected, that unit only
   * - one unit of a small pair 10 nm wider, or narrower, on side A and on side B
     - rejected, that unit only; the unchanged unit passes
   * - both end dummies of a ``pair_nlvt_in`` row shrunk by 10 % about their centres
     - rejected, both dummies
   * - an end dummy of ``pair_nlvt_in`` moved 0.3 um away from its row, and one moved 30 nm off the row's line, inside the ring
     - rejected
   * - an end dummy of a small pair moved 5 nm out and 5 nm in
     - rejected; in place passes
   * - a ``cap_4x4`` corner unit moved 5 nm left or right, lower left or upper right; two units of one column off by 5 and 20 nm, in either order
     - rejected, naming the 20 nm unit
   * - ``pair_nlvt_in`` ring with tap, li and met1 closed and a single licon and mcon
     - rejected on every side, for both contacts
   * - one free stretch of licon or mcon, on the bottom or the left side, of 1.9 and 2.1 um, in a pair's ring and in a lone ring
     - 1.9 um passes, 2.1 um is rejected
   * - a met1 or met3 strip of no net of the unit across a ``res_cmdeg`` body; the unit's own met1 pad drawn 2 um over its body
     - rejected; the own pad passes
   * - ``pair_nlvt_in``'s layout in the build with its pin list deleted
     - the run fails, naming the layout
   * - garbled, truncated or missing GDS; garbled, truncated or missing pin list; pin list without branches, or with garbled ones; pin list of another cell; unknown primitive
     - the run fails

Instances
---------

Areas are the ``area_um2`` figures of ``signoff run signoff/primitives.toml`` on commit 1b7dd78, for ``fdota_rnet``, whose rails were moved off its bodies, on commit 567e1d4 (in ``.ci/run``), for ``mirror_p_load`` and ``mirror_p_cmfb``, with the diode branch and the closing bus, on commit 4451544, for the device rows on commit c7efbcd, for ``row_p_left``, ``row_p_right`` and ``row_switch_x``, after the ``x1`` and ``x2`` switches left the first two, on commit 81d3243, for ``mirror_n_tail`` in two rows on commit a1ab7ea (with ``--only drc,lvs,pex``), and for ``res_rz`` as one branch, ``res_cmdeg`` in half-length units and ``cap_cc`` in two rows of eight on commit c3d3fbc. The other instances kept their areas in those runs, ``pair_nlvt_in`` too with its shield rails. Every instance passed both DRC decks and extraction in those runs, and every instance but the lone rings passed LVS. The lone rings hold no device, which ``signoff``'s LVS refuses. Their stand-in is ``make check-layout``, and they are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - fingers a side x W/L, mirror units or row devices (um)
     - rows
     - area (um2)
   * - pair_nlvt_in
     - nfet_01v8_lvt
     - 4 x 8/2, shielded, gates labelled below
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
   * - pair_nlvt_cm
     - nfet_01v8_lvt
     - 2 x 8/2, a source for each side
     - 1
     - 330.1
   * - pair_plvt_cs
     - pfet_01v8_lvt
     - 2 x 8/1
     - 1
     - 232.4
   * - mirror_n_tail
     - nfet_01v8
     - units 2/2, cascodes 2/0.5; ref 2, outputs 8, 2, 2, 2, 2, 16, 16, 4
     - 2 stack rows
     - 3019.9
   * - mirror_p_load
     - pfet_01v8_lvt
     - units 4/8, cascodes 4/1; ref 2, outputs 2, 2, 2, 2, 2
     - 1 stack row
     - 2624.7
   * - mirror_p_cmfb
     - pfet_01v8_lvt
     - units 4/4, cascodes 4/1; ref 4, diode 4, outputs 2, 2
     - 1 stack row
     - 1450.5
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
   * - fdota_rnet
     - res_xhigh_po_2p85
     - 14 units of l = 142.5, order r2p r2n r1p r1n r2p r2n r2p r2n r2p r2n r1p r1n r2p r2n
     - 1
     - 11666
   * - res_vocm
     - res_xhigh_po_0p35
     - 2 x 4 units of l = 34 in series
     - 1
     - 1181.2
   * - res_bias
     - res_xhigh_po_0p69
     - 2 units of l = 9 in series
     - 1
     - 207.2
   * - res_rz
     - res_xhigh_po_0p69
     - 2 units of l = 6.5 in parallel
     - 1
     - 177.15
   * - res_cmdeg
     - res_xhigh_po_0p35
     - 2 x 2 units of l = 17 in series, order p n p n
     - 1
     - 449.09
   * - cap_cc
     - cap_mim_m3_1
     - 11 x 11 units, core ABBAABBA BAABBAAB
     - 4 x 10
     - 9705.1
   * - cap_4x4
     - cap_mim_m3_1
     - 5 x 5 units, core AB BA
     - 4 x 4
     - 1781.9
   * - pnp_1to8
     - pnp_05v5 W3p40L3p40
     - 1:8 in the 3 x 3 centre, 16 dummies
     - 5 x 5
     - 1232.7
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
   * - row_bias
     - nfet_01v8_lvt
     - 5 x 4/2
     - 1
     - 263.77
   * - row_sense
     - nfet_01v8_lvt
     - 16/1
     - 1
     - 188.65
   * - row_n_left
     - nfet_01v8
     - 0.42/0.15, 1/4, 0.42/0.15
     - 1
     - 108.03
   * - row_n_right
     - nfet_01v8
     - 0.42/0.15, 1/1, 1/1, 0.42/0.5, 0.42/0.15
     - 1
     - 134.41
   * - row_p_left
     - pfet_01v8
     - 4 x 1/0.15
     - 1
     - 97.597
   * - row_p_right
     - pfet_01v8
     - 4 x 0.42/8 in series, 2 x 1/0.15
     - 1
     - 560.52
   * - row_switch_x
     - pfet_01v8
     - 1/0.15
     - 1
     - 42.282
   * - row_cascode_p
     - pfet_01v8_lvt
     - 2/8
     - 1
     - 225.3

The input pair ``pair_nlvt_in`` is measured with the bench ``benches/pair_offset.sp`` on its extracted netlist: both drains held at VDD - 0.6 V, a 4 uA tail and the gates at 0.9 V. Over 40 fixed-seed mismatch samples at tt its input offset has a sigma of 0.873 mV (``signoff run signoff/primitives.toml``, commits 0673c52 and ccfad05), against 1.02 mV from the kit's pair figure of 8.2 mV um over the square root of 64 um2. The row ``input_pair_offset`` holds it at 1.25 mV, the 1.0 mV that the hand budget gives the pair plus 25 % for the spread of a 40-sample sigma.

``mirror_n_tail`` is the NMOS mirror of ``fdota``, with a unit of 0.5 uA: ``out1`` feeds the first-stage tail (4 uA), ``out2`` to ``out5`` the four split tails of the CMFB pairs (1 uA each), ``out6`` and ``out7`` the second-stage sinks (8 uA each) and ``out8`` the PMOS cascode bias (2 uA). ``mirror_p_load`` is the PMOS bias mirror: it feeds the bias diode, the NMOS cascode bias, the NMOS mirror's reference and the fixed share of the first-stage load, 1 uA each. ``mirror_p_cmfb`` gives the CMFB-controlled share of the load, 1 uA a side from 2 uA in its reference, and its diode branch is the load of the CMFB amplifier's ``vocm`` side. ``pair_nlvt_cm`` is the CMFB pair, with a source bus for each side so that ``res_cmdeg`` can sit between them. The benches ``benches/mirror_n_ratio.sp`` and ``benches/mirror_p_ratio.sp`` drive each extracted mirror with 1 uA, hold every output at VDD/2 and print the worst error against the ratio. The rows hold it at 1 %.

.. list-table:: Worst ratio error (%), ``signoff run signoff/primitives.toml`` on commit 1b7dd78
   :header-rows: 1

   * - row
     - tt
     - ss_cold_low
     - ff_hot_high
     - limit
   * - tail_mirror_ratio
     - 0.138
     - 0.117
     - 0.166
     - 1
   * - load_mirror_ratio
     - 0.068
     - 0.022
     - 0.173
     - 1

The tail mirror printed 4.0045 uA on ``out1`` at ss_cold_low and 4.0065 uA at ff_hot_high, against 4 uA from the unit ratio. The run on commit 4451544, with the closing bus in ``mirror_p_load``, gave the same figures to the digits shown.

``fdota_rnet`` is the feedback network of ``fdota_g10``. On each side R1 is two units in parallel (about 51 kohm) and R2 five in series (about 510 kohm), so the gain is 10 with identical units. In its order each side's R1 and R2 share the centroid (columns 2 and 10 against 0, 4, 6, 8 and 12 for side p), so a linear gradient cancels in each side's ratio, and the sides alternate unit by unit. ``res_vocm`` is the VOCM divider, 4 units of 249.8 kohm in each half, and ``res_bias`` is R_B of the beta multiplier, 2 units of 28.3 kohm. ``res_rz`` is one nulling resistor, 2 units of 20.4 kohm in parallel, which ``fdota`` places twice as mirror images, and ``res_cmdeg`` holds the two CMFB degeneration resistors, 2 units of 124.6 kohm in series each, in the order p, n, p, n so that the two sides are mirror images. These unit values are the kit model's equations at 27 C, as ``guidra.sizing.resistor_unit`` evaluates them. For the ``fdota_rnet`` unit that function gives 101.75 kohm, 0.3 % under the 102.1 kohm that the plan measured with the kit's model (Guidra architecture, Device choices).

The bench ``benches/rnet_cmdm.sp`` closes ``fdota_rnet`` around an ideal amplifier, prints each side's R1 and R2 at its operating point and the common-mode to differential gain from a 0.2 V common-mode step. Over 40 fixed-seed samples at tt (``signoff sim signoff/primitives.toml rnetcm`` on commit 9e349fd) the gain has a sigma of 0.236 %, against 0.26 % in the plan, and its largest magnitude is 0.546 % (65.3 dB at a gain of 10). ``signoff sim signoff/primitives.toml rnetcm`` on the layout of commit 567e1d4, with the rails off the bodies, gave the same sigma and a largest magnitude of 0.5455 %. The row ``rnet_cm_to_dm`` holds every sample at 1 %, which is the 60 dB CMRR of the specification at a gain of 10. In sample 1 the printed resistances give k_p = R2p/R1p = 10.0229 and k_n = 9.9905, and the hand formula 2 (k_p - k_n) / (2 + k_p + k_n) gives 0.294 %, against 0.293 % from the step. ``tests/test_rnet_hand.py`` repeats that comparison in every test run.

``make check-resistors`` extracts the three resistor cells with ``signoff extract`` and holds the model, W and L of every kit resistor against the schematic within 5 nm, because LVS does not compare resistor bodies. Its cases are in ``tests/cases/resistor_sizes``: a unit 1 % long, a unit 10 nm long, a narrower unit, a missing and an extra unit are rejected, a unit 5 nm long passes, and a truncated netlist, an unreadable length or line and a missing file fail the run.

``cap_cc`` holds both compensation capacitors of ``fdota``, 8 units a side. The bench ``benches/cap_cc.sp`` measures each branch plate to plate at 100 kHz on the extracted netlist: 2.105 pF a side at tt (``signoff run signoff/primitives.toml`` on commit c3d3fbc, with the units in two rows of eight), 2.372 pF at ss_cold_low and 1.857 pF at ff_hot_high (``signoff sim``, same commit). By hand, the kit's model adds 0.15 um to each plate side, so 8 x 2.00 fF/um2 x 11.15 um x 11.15 um = 1.989 pF, and the extracted netlist holds another 116 fF between ``topa`` and ``bota`` (met4 over met3 beside the plates and in the stacked tracks), 2.105 pF in all. The array of four rows of four (commit 9e349fd) gave 2.108 pF. The rows ``cc_side_a`` and ``cc_side_b`` hold each branch within 10 % of 2 pF at tt.
