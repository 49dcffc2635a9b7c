Layout primitives
=================

The primitives are Python classes in ``mallard_cells`` that write Magic Tcl for SKY130.
Transistors come from the kit's device generator (``magic::gencell``), except inside a
stacked array, where the gates are drawn on one diffusion strip. Every primitive is placed
around its own origin, wired on local interconnect and metal 1 (metal 2 for the drain of a
single device) and labelled, and each has an xschem symbol in ``mallard_cells/symbols``.
Lengths are given in microns and must lie on the 5 nm grid. A primitive refuses an illegal
parameter with a ``ParameterError`` before Magic runs, and only the kit ``sky130`` is accepted.

The command ``mallard tcl PRIMITIVE key=value ...`` prints the Tcl of one primitive, and
``mallard build`` builds every test cell of ``cells/primitives/testcells.toml`` into
``build/primitives``: the layout in ``mag/``, the xschem schematics in ``xschem/`` and the
LVS netlists in ``spice/``.

Device
------

One transistor of total width W in ``nf`` fingers of W/nf each. The kit generator draws it
with its gate contacts on top and no guard ring. Even diffusion columns, counted from the
left, are drains and odd ones are sources.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - device
     - ``nfet_01v8``, ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
     - any other name is refused
   * - w
     - total width
     - W/nf from 0.42 um to 100 um
   * - l
     - gate length
     - 0.15 um (``nfet_01v8``) or 0.5 um (5 V devices) to 100 um
   * - nf
     - fingers
     - 1 or more; ``nfet_01v8`` with more than one finger needs L of 0.26 um or more,
       because the kit generator staggers the gate contacts below that

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - D
     - metal 2
     - strap over the drain columns, on a via 1 in each
   * - G
     - metal 1
     - strap over every gate contact, above the diffusion
   * - S
     - metal 1
     - strap below the diffusion, joined to each source column
   * - B
     - (substrate or n-well)
     - tied by the guard ring or a substrate tap of the test cell

The symbol ``device.sym`` netlists as the kit transistor itself, so a schematic that uses it
gives the same netlist as the kit symbol.

Stacked long-channel array
--------------------------

``columns`` parallel columns, each of ``series`` devices of length L/series in series, with a
dummy gate at each end of every column. The kit generator contacts every diffusion between
fingers, so the array draws its own strip: the inner diffusions are uncontacted and 0.21 um
long (the poly spacing), which keeps the junction area that leaks at 85 C to the least the
rules allow. The gates of a column are joined by a poly comb above the diffusion.

Each dummy has its gate on B and its outer diffusion bridged on local interconnect to the drain
or source that it abuts, so it carries no channel current. A dummy with its outer diffusion on
B would instead be a device at VGS = 0 from D to B, one quarter of the array's length, in
parallel with the array.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - device
     - as for the device
     -
   * - w
     - width of each device
     - 0.42 um to 100 um
   * - l
     - length of one column
     - L/series on the 5 nm grid and within the device's length limits
   * - series
     - devices in series in a column
     - 1 or more
   * - columns
     - columns in parallel
     - 1 or more; two or more need the gates of a column to span 0.51 um, so that the gate
       contact fits between the drain and source straps

The ports are D (left strap of the first column), S (right strap), G (gate strap of the first
column) and B (the metal 1 strap under the array, which also runs up both sides to the dummy
gates). A pfet array paints its own n-well, 0.33 um around the diffusion.

Guard ring and substrate tap
----------------------------

A guard ring is a closed tap ring 0.4 um clear of what it surrounds: p+ in the substrate around
nfets and n+ in an n-well around pfets, on the 5 V tap layers around 5 V devices. The tap is
contacted along each side and strapped on local interconnect and a closed metal 1 ring, which
carries the port B. Around a pfet the n-well covers the ring and reaches 0.33 um beyond it.
A substrate tap is a standalone p+ tap of at least 0.34 um x 0.34 um (0.5 um x 0.5 um by
default), contacted over its whole area, with the port B on its metal 1.

Each guard ring and each dummy gate is also drawn on Magic's ``comment`` layer, labelled
``mallard_guard_ring`` or ``mallard_dummy``. DRC and extraction ignore that layer and the
kit's GDS output drops it, so the markers exist in the .mag files only. The symbols of the
array and the ring declare the same counts (``dummies``, ``guard_ring``), and the guard ring
and substrate tap symbols netlist as SPICE comments, which LVS ignores.

Test cells
----------

The test cells of ``cells/primitives/testcells.toml`` are signed off by
``signoff run signoff/primitives.toml``: DRC on the kit's KLayout deck and Magic's full rules,
LVS with pins and device sizes, and extraction. Each test cell's schematic instantiates the
primitive's symbol, so the netlist check of a primitive is the LVS of its test cells. Areas
are from ``build/signoff/primitives/report.json`` of that run.

.. list-table::
   :header-rows: 1

   * - cell
     - primitive
     - size
     - area (um2)
   * - dev_n18_min
     - device, p+ ring
     - nfet_01v8, W = 0.42 um, L = 0.15 um
     - 5.62
   * - dev_n18_nf4
     - device, p+ ring
     - nfet_01v8, W = 8 um in 4 fingers, L = 1 um
     - 28.93
   * - dev_n18_tap
     - device, substrate tap
     - nfet_01v8, W = 1 um, L = 0.5 um
     - 5.26
   * - dev_n5_wide
     - device, p+ ring
     - nfet_g5v0d10v5, W = 40 um in 4 fingers, L = 0.5 um
     - 68.22
   * - dev_p5_min
     - device, n-well and n+ ring
     - pfet_g5v0d10v5, W = 0.42 um, L = 0.5 um
     - 11.69
   * - dev_p5_wide
     - device, n-well and n+ ring
     - pfet_g5v0d10v5, W = 20 um in 2 fingers, L = 1 um
     - 68.19
   * - stack_n18_min
     - stacked array, p+ ring
     - nfet_01v8, 1 x 0.15 um at W = 0.42 um
     - 9.79
   * - stack_n18_4x5
     - stacked array, p+ ring
     - nfet_01v8, 4 x 5 um at W = 0.42 um
     - 90.07
   * - stack_n5_4x5_2col
     - stacked array, p+ ring
     - nfet_g5v0d10v5, 2 columns of 4 x 5 um at W = 1 um
     - 184.10
   * - stack_p5_2x5
     - stacked array, n+ ring
     - pfet_g5v0d10v5, 2 x 5 um at W = 0.42 um
     - 81.91

The specification rows of the configuration are the project's own, because no limits are
locked for the primitives. Three rows bound the area of a minimum nfet, a minimum pfet and the
4 x 5 um array with their rings (8, 15 and 100 um2). The row ``stack_current`` compares the
diode-connected 4 x 5 um array at 0.3 V with four kit devices in series that have no layout,
and must lie within 1 % at tt, ss and ff at 27 C. It holds the comb, the uncontacted inner
diffusions and the dummies to the series chain that the schematic describes. At 0.3 V a dummy
at VGS = 0 would add far less than 1 %, so the wiring of the dummies is held by LVS, whose
schematic gives each dummy one net on its source and drain.
``signoff sim signoff/primitives.toml stack --at temp=-20,27,85`` gave:

.. list-table::
   :header-rows: 1

   * - corner
     - -20 C
     - 27 C
     - 85 C
   * - tt
     - -1.31 %
     - -0.14 %
     - +1.08 %
   * - ss
     - -2.79 %
     - -0.26 %
     - +1.84 %
   * - ff
     - -0.60 %
     - -0.07 %
     - +0.63 %

The stretch row ``stack_current_wide`` prints these hot and cold figures in every run and gates
nothing. At 85 C the junctions of the drawn diffusions add current, as design review R3 expects. At
-20 C the array carries less than the chain, because the chain is not free of leakage: the
kit's transistor with no junction area leaks more at its drain than with the area that the
layout draws. ``ngspice -b benches/review/zero_area_leakage.sp`` gives 20.1 fA for a shorted
L = 5 um dummy at 0.15 V (tt, 27 C) with ad, as, pd and ps at zero or left out, and 2.39 fA with
the drawn areas. Both ends are left to the sizing study, which carries the drawn junction
areas.

Notes for the blocks
--------------------

The kit bins L = 5 um and L = 20 um separately, so a 4 x 5 um array is not a 20 um device.
``signoff sim signoff/primitives.toml binning --at temp=-20,27,85`` compares the extracted
array with one kit device of L = 20 um, both diode-connected at 0.3 V. The ratio of the
currents is 0.53, 0.71 and 0.92 at tt and -20, 27 and 85 C, 0.39 to 0.84 at ss and 0.67 to
1.00 at ff. The sizing and the schematics of the reference must therefore simulate M1, M4 and
M14 as the series devices that are drawn, and the temperature slope of the array differs from
that of a single long device.

Magic's extraction assigns the diffusion of a dummy whose source and drain are one net to both
of its terminals. In ``signoff extract signoff/primitives.toml stack_n18_4x5`` the drain node
carries 0.426 um2 of junction area in all, against 0.244 um2 drawn (two contacted regions of
0.29 um x 0.42 um), so the extracted leakage of D is about 1.75 times too high.

The primitives of the first release do not include the matched pairs and the ratioed mirror,
and the marker check that holds the markers to the geometry under them is not built yet. Both
stand in ``signoff/pending``.

Build time
----------

``make`` builds the ten test cells and runs ``signoff run signoff/primitives.toml`` in 13.2 s
(median of 12.9, 13.2 and 14.0 s). Each run was ``make clean`` followed by
``/usr/bin/time -f %e make`` in a clean clone whose virtual environment already existed, with
an empty HOME.
