Layout primitives
=================

The primitives are Python classes in ``mallard_cells`` that write Magic Tcl for SKY130.
Transistors come from the kit's device generator (``magic::gencell``), except in the
stacked array, the pairs and the mirror, whose fingers are drawn on shared diffusion strips. Every primitive is placed
around its own origin, wired on local interconnect and metal 1 (metal 2 for the drain of a
single device) and labelled, and each has an xschem symbol in ``mallard_cells/symbols``.
Lengths are given in microns and must lie on the 5 nm grid. A primitive refuses an illegal
parameter with a ``ParameterError`` before Magic runs, and only the kit ``sky130`` is accepted.

The command ``mallard tcl PRIMITIVE key=value ...`` prints the Tcl of one primitive, and
``mallard build`` builds every test cell of ``cells/primitives/testcells.toml`` into
``build/primitives``: the layout in ``mag/``, the xschem schematics in ``xschem/`` and the
LVS netlists in ``spice/``.

The schematics are netlisted by xschem 3.4.7 with its undo on disk, since its undo in memory
crashes on an instance with a ``schematic`` attribute (the test cell ``pocket_netlist_crash``).
On disk too, xschem stops with signal 11 on a sheet that loads more than 50 symbols, counting
each instance's distinct ``schematic`` attribute as one: in a probe it netlisted a sheet of 48
stacked arrays with their own schematics and crashed at 49. ``tests/test_schematic.py`` holds
the sheet of 49 as a listed miss, which CI prints as XFAIL; the writer has no workaround yet.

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
     - 0.15 um (``nfet_01v8``) or 0.5 um (5 V devices) to 100 um. The kit's combined ngspice
       models bin the three devices only up to L = 20.2 um (the largest lmax of
       ``nshort_model``, ``nhv_model`` and ``phv_model`` in
       ``libs.tech/combined/continuous/models_fet.spice``), so a longer device can be drawn
       and checked by LVS but not simulated. A longer channel is drawn as a stacked array.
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
gives the same netlist as the kit symbol. A device whose fingers are too long for the taps
around it is drawn in rows (section Tap distance), and its test cell then has one ``device.sym``
instance for each row, with that row's width.

Rows of unit fingers
--------------------

The stacked array, the pairs and the mirror are drawn by one placement
(``mallard_cells.placement``), which takes rows of unit fingers and the nets of each finger.
A finger is one gate, or several gates in series on uncontacted inner diffusions 0.21 um long
(the poly spacing). The placement turns each finger so that neighbours share a diffusion
wherever their nets allow, choosing the orientation with the fewest breaks, and starts a new
diffusion strip where no net is shared. Every strip has a dummy gate at each end.

Each dummy has its gate on B and its outer diffusion bridged on local interconnect to the
diffusion that it abuts, so it carries no channel current. A dummy with its outer diffusion on
B would instead be a device at VGS = 0 between that net and B, in parallel with the devices.

The shared diffusions are contacted in one column each, on metal 1. Every finger has its own
poly contact above the diffusion, on a comb where it has several gates, and the dummies are
contacted below it. The metal 1 body strap runs under the rows, with a bar at each strip end
that takes the dummy gates. Nets are joined as follows:

.. list-table::
   :header-rows: 1

   * - net
     - wiring
   * - gate with one contact
     - metal 1 pad over the contact, the port
   * - gate with several contacts
     - metal 2 strap above the row, a via 1 on each pad
   * - diffusion with one column
     - metal 1 over the column, the port
   * - diffusion with several columns
     - metal 2 strap below the dummy contacts, a metal 1 stub down from each column
   * - both a gate and a diffusion (a diode)
     - a strap on each side, joined by a metal 1 bar right of the body bars
   * - B
     - metal 1 body strap and bars

Rows above the first must repeat its order, and their nets are joined straight up on metal 1.
Where there are several rows, the gate straps run above the top row and the diffusion straps
below the first. Rows may differ in finger width by a grid step. A row of pfets paints its own
n-well, 0.33 um around the diffusion.

Stacked long-channel array
--------------------------

``columns`` parallel columns, each of ``series`` devices of length L/series in series. Each
column is a row of one finger, so it has a dummy at each end. The kit generator contacts every
diffusion between fingers, so the array is placed by the package, and its inner diffusions
keep the junction area that leaks at 85 C to the least the rules allow.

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

The ports are D (left column of the first row), S (right column), G (gate pad of the first
row) and B (the body strap). The LVS netlists of the four stacked test cells are the same as
before the array moved onto the placement (``tests/test_pairs.py`` compares them with
``tests/cases/stack_netlists``). Their .mag files were also compared once with the ones written
before the move, and differed only in the timestamp.

Matched pairs
-------------

Two equal devices A and B of ``fingers`` unit fingers each, in one row. The interdigitated
pair orders the fingers ABAB. The common-centroid pair orders them ABBA, repeated, so both
devices have their centroid at the row's centre. That order needs an even finger count. The
six terminals are given nets, and equal nets are shared. The default is a differential pair
with both sources on S, where ABBA shares every diffusion and ABAB breaks the strip after each
AB. The reference's PTAT pair (M1 with M2) is ``DA = VP, GA = VP, SA = VSS, DB = VO,
GB = VP, SB = VP``.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - device
     - ``nfet_01v8``, ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
     -
   * - w
     - width of one finger
     - 0.42 um to 100 um
   * - l
     - gate length
     - 0.26 um (``nfet_01v8``) or 0.5 um (5 V devices) to 100 um, because the poly contacts of
       neighbouring fingers come closer than the poly spacing below 0.26 um. As for the device,
       the kit's models simulate no L above 20.2 um, and a longer channel is drawn as a stacked
       array.
   * - fingers
     - fingers of each device
     - 1 or more, even for the common-centroid order
   * - DA, GA, SA, DB, GB, SB
     - net of each terminal
     - plain names other than B; a device's drain and source differ

The symbols ``interdigitated_pair.sym`` and ``common_centroid_pair.sym`` have the pins DA, GA,
SA, DB, GB, SB and B, and the layout has one port for each distinct net and B.

Ratioed mirror
--------------

A diode device M0 (drain and gate on IN) and one output device for each further term of the
ratio (M1 on OUT, or M1, M2 on OUT1, OUT2), all from equal unit fingers with their sources on
S. The ratio counts unit fingers, so ``1:4`` is one diode finger and four output fingers. The
interdigitated order spreads the fingers of each device evenly along the row (``1:4`` gives
BBABB, ``2:3`` BABAB). The common-centroid order is mirror-symmetric about the row's centre, so
it allows one device with an odd count at most (``1:4`` and ``2:3`` can be drawn, ``1:1``
only as ``2:2`` or interdigitated).

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - order
     - ``interdigitated`` or ``common_centroid``
     -
   * - device, w, l
     - as for the pairs
     - as for the pairs
   * - ratio
     - unit fingers of the diode and each output, such as ``1:4`` or ``2:3``
     - whole numbers of 1 or more, two terms or more
   * - IN, OUT, S
     - nets (OUT1, OUT2 and so on for two outputs or more)
     - each net its own

The symbols are ``ratioed_mirror.sym`` (one output) and ``ratioed_mirror_2.sym`` (two). IN is
both a gate and a diffusion, so it is strapped above and below the row and joined by a bar.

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

Tap distance
------------

Magic's full rules fail any n diffusion 15 um or more from a p tap (LU.2, and LU.2.1 inside a
deep n-well) and any p diffusion 15 um or more from an n tap (LU.3). Magic grows each tap
contact square by 14.915 um and fails the diffusion left outside, so the distance is taken from
the centre of the contact, as the larger of its two axis distances. The rule is named once, as
``LATCHUP_TAP_DISTANCE`` in ``mallard_cells/rules.py``.

A guard ring taps all four sides of a primitive. A row is therefore out of reach only where its
diffusion is both taller and wider than about 29 um. A single finger of 100 um at L = 6.73 um,
or 40 fingers of 2 um, is reached from the sides of its ring and is drawn whole.

Every primitive draws itself inside its ring and checks the result with
``mallard_cells.ring.out_of_reach``. Where some diffusion lies beyond the tap distance, each
finger is cut into the fewest rows that the taps reach, with a tap strip between every two rows.
The rows are as equal as the grid allows (10 nm for the kit generator, 5 nm for the placement).
Every row repeats the finger order, so a pair or mirror keeps its matching pattern in each row.
The schematic of a primitive lists each row with its drawn finger width, so that a simulation
uses the finger that is drawn. LVS compares the total W and L of each device after parallel
devices are merged, and the kit's netgen setup drops nf.

A tap strip is the ring's own tap, contacted along its length and joined to the left and right
sides of the ring on local interconnect only, so metal 1 and metal 2 cross it freely. It lies
0.4 um clear of the poly of the rows on either side, the ring's own clearance. ``ringed`` draws
the strips and refuses a drawing that still leaves diffusion out of reach, so no primitive can
be written with a latch-up error.

.. list-table::
   :header-rows: 1

   * - primitive
     - how it splits
   * - device
     - one kit cell of nf fingers for each row, stacked; the gates joined by a metal 1 bar on the
       left, the sources by a metal 1 bar on the right and the drains by a metal 2 bar over it.
       The rows are chosen from the kit generator's margins before it runs
       (``generator_margins_nm`` of each device type), and the drawing is checked afterwards.
   * - stacked array, pairs, mirror
     - the placement's rows, with a channel for a tap strip between every two; each column of a
       stack becomes as many rows

The largest finger that stays whole is that of a row too wide for the sides of its ring to
reach. For the device primitive it depends on the device type alone. For the placement it also
depends on the straps above and below the row, so each kind has its own. The figures are those
of the test cells ``lu_*_whole``, which keep one row, and ``lu_*_split``, one grid step wider,
which take two.

.. list-table::
   :header-rows: 1

   * - primitive
     - device
     - largest whole finger (um)
   * - device (any nf)
     - nfet_01v8
     - 28.19
   * - device (any nf)
     - nfet_g5v0d10v5
     - 28.07
   * - device (any nf)
     - pfet_g5v0d10v5
     - 28.01
   * - stacked array, 4 x 5 um
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 28.06, 27.97
   * - interdigitated pair, 2 + 2 fingers at L = 5 um
     - nfet_01v8, pfet_g5v0d10v5
     - 25.97, 25.785
   * - common-centroid pair, 2 + 2 fingers at L = 5 um
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 26.31, 26.245
   * - ratioed mirror, 1:3 and 2:3 at L = 5 um
     - nfet_01v8, pfet_g5v0d10v5
     - 26.43, 26.24

The check agrees with Magic to the grid step. ``test_magic_agrees_on_the_widest_whole_finger``
draws each device type at its largest whole finger, which Magic's full rules pass, and one grid
step longer forced into one row, which Magic fails on LU.2 or LU.3. A device beside a substrate
tap and without a guard ring cannot be split, so its test cell is refused when the tap does not
reach it.

Deep n-well pocket
------------------

A pocket holds nfet primitives (device, stacked array, pair or mirror) in isolated p-wells over
one deep n-well, as the current sources of the reference need them. Each primitive sits in its
own p+ guard ring, which taps its p-well on the primitive's body net B, and each p-well is a
hole in an n-well ring that straddles the deep n-well edge. Between two wells of one pocket an
n-well strip joins the top and bottom sides of the ring. An n+ tap ring on the n-well ring
connects the deep n-well to its own net and pin (DNW by default), and a p+ ring outside the
n-well ring taps the substrate (SUB). 5 V devices get the 5 V tap layers and the HV spacings,
and one pocket holds either 5 V or 1.8 V devices only. A pfet is refused, since it needs an
n-well of its own.

.. list-table::
   :header-rows: 1

   * - dimension
     - value
     - rule
   * - deep n-well around each p-well
     - 1.03 um
     - nwell.6
   * - n-well ring beyond the deep n-well
     - 0.4 um, 1.43 um wide in all
     - nwell.5
   * - p-well, least side
     - 2.0 um (5 V) or 1.27 um (1.8 V), the n-well spacing across the hole; the deep n-well
       is then wider than 3.0 um
     - hvnwell.8, nwell.2a, dnwell.2
   * - guard ring tap to the n-well
     - 0.43 um (5 V) or 0.13 um
     - hvdifftap.20, difftap.11
   * - strip between two wells
     - 0.84 um (5 V) or 0.845 um
     - nwell.1
   * - substrate ring outside the n-well ring
     - 0.43 um (5 V) or 0.13 um
     - hvdifftap.20, difftap.11
   * - footprint beyond the deep n-well
     - 3.15 um, so two pockets that abut sit 6.3 um apart
     - dnwell.3

The strip between 1.8 V wells is one grid step wider than nwell.1 asks. When Magic reads the
GDS back for extraction, it grows a p-well 0.13 um around every tap outside the n-well and
closes gaps of up to 0.84 um, so two wells whose rings sit at difftap.11 from a strip of
0.84 um were extracted as one, with their body nets shorted.

A well can be given a stated width and height (``well_width``, ``well_height`` in um) to match
a floorplan. A stated well smaller than the ringed primitive plus its tap spacing, or smaller
than the least p-well, is refused, and a larger one is centred on its primitive.

The pocket reports the area and perimeter of each p-well and of its deep n-well
(``Pocket.junctions``). The sizing study puts them into the p-well to deep n-well diode
(sky130_fd_pr__model__parasitic__diode_pw2dn) and the deep n-well to substrate diode
(sky130_fd_pr__model__parasitic__diode_ps2dn) of each pocket, from the same geometry
(``Pocket.around``). Magic does not extract the p-well to deep n-well junction as a device,
nor the deep n-well to substrate junction, so the extracted netlist of a pocket has neither
diode, and its schematic has none either. A simulation that needs them must add them.

A pocket test cell is one ``[[cell]]`` with ``primitive = "pocket"``, a ``[[cell.pocket]]``
table for each pocket and a ``[[cell.pocket.well]]`` table for each well in it, which takes
the keys of a primitive test cell and ``well_width`` and ``well_height``. Its ports are those
of each primitive, numbered where there are several (D1, G1, S1, B1, D2 and so on), DNW (or
DNW1, DNW2 for two pockets) and SUB. Pockets of one cell are placed side by side at exactly
the least deep n-well spacing, 6.3 um, with their substrate rings joined on metal 1, because
two ground nets that both tap the substrate are one net. The symbol ``pocket.sym`` has the pins
DNW and SUB and netlists as a SPICE comment, and each of its rings is a ``guard_ring.sym``
instance.

Marker check
------------

``mallard check-markers CELL ...`` (or ``--all`` for every test cell) holds the markers of a
built test cell to the geometry under them and to its schematic. It reads
``build/primitives/mag/CELL.mag`` with its subcells through KLayout's Magic reader, at
``mag_lambda`` = 0.01 um and with Magic's layer names kept, because the kit's GDS output
drops the ``comment`` layer. The reader's scale is held by ``test_scale_at_magscale_1_2`` and
``test_scale_in_lambda`` against boxes of known size.

.. list-table::
   :header-rows: 1

   * - marker
     - holds when
   * - ``mallard_guard_ring``
     - the marker is one closed ring, wholly over tap of one polarity (p+ or n+ tap or tap
       contact, 1.8 V or 5 V), so that the tap under it is closed too
   * - ``mallard_dummy``
     - the marker is one rectangle, wholly over a transistor channel (poly over diffusion)
   * - counts
     - the rings of each polarity equal the ``guard_ring.sym`` instances with that polarity in
       ``build/primitives/xschem/CELL.sch``, and the dummies equal the sum of the ``dummies``
       attributes there

A comment shape with no label or another label fails, and so does a layout or schematic that
cannot be read, a missing subcell, or a hierarchy with no single top cell. The check prints a
line for each cell and exits with 1 if any cell fails. ``make test`` runs it on every test cell
after the tests. Two faults of ``signoff/primitives.toml`` plant layouts that the check must
catch: ``guard_ring_marker_removed`` draws every ring whole but without its marker, and
``dummy_removed`` a placement that no longer draws its dummy gates or their markers.
The fault ``guard_ring_removed`` plants a ring that has lost its tap and marker. The tap
distance check refuses that ring before any layout is written, so the build itself must fail.

Test cells
----------

The test cells of ``cells/primitives/testcells.toml`` are signed off by
``signoff run signoff/primitives.toml``: DRC on the kit's KLayout deck and Magic's full rules,
LVS with pins and device sizes, and extraction. Each test cell's schematic instantiates the
primitive's symbol, so the netlist check of a primitive is the LVS of its test cells. Areas
are from ``build/signoff/primitives/report.json`` of that run. ``lu_mirror_p5_drawn`` and
``pocket_netlist_crash`` are layout and LVS cases only, because their mirrors' gate lengths
(43.72 um and 21.01 um) lie above the kit's model bins.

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
   * - idpair_n18
     - interdigitated pair, p+ ring
     - nfet_01v8, 2 + 2 fingers of 1/0.5 um, common source
     - 51.34
   * - idpair_n5_ptat
     - interdigitated pair, p+ ring
     - nfet_g5v0d10v5, 3 + 3 fingers of 2/1 um, nets of the PTAT pair M1, M2
     - 132.69
   * - idpair_p5
     - interdigitated pair, n+ ring
     - pfet_g5v0d10v5, 2 + 2 fingers of 1/0.5 um
     - 62.08
   * - ccpair_n18_min
     - common-centroid pair, p+ ring
     - nfet_01v8, 2 + 2 fingers of 0.42/0.26 um
     - 24.96
   * - ccpair_n5
     - common-centroid pair, p+ ring
     - nfet_g5v0d10v5, 4 + 4 fingers of 4/1 um
     - 140.62
   * - ccpair_p5
     - common-centroid pair, n+ ring
     - pfet_g5v0d10v5, 2 + 2 fingers of 2/2 um
     - 112.31
   * - mirror_n18_1to1
     - ratioed mirror, p+ ring
     - nfet_01v8, 1:1 interdigitated, 1/1 um fingers
     - 32.48
   * - mirror_n5_1to4
     - ratioed mirror, p+ ring
     - nfet_g5v0d10v5, 1:4 common-centroid, 2/2 um fingers
     - 161.36
   * - mirror_p5_2to3
     - ratioed mirror, n+ ring
     - pfet_g5v0d10v5, 2:3 common-centroid, 1/1 um fingers
     - 90.33
   * - mirror_n5_two_outputs
     - ratioed mirror, p+ ring
     - nfet_g5v0d10v5, 1:2:2 interdigitated, 1/0.5 um fingers
     - 81.05
   * - pocket_n18_dev
     - pocket, three rings
     - nfet_01v8, W = 2 um in 2 fingers, L = 0.5 um
     - 48.51
   * - pocket_n5_stack
     - pocket, three rings
     - nfet_g5v0d10v5 stack of 4 x 5 um at W = 1 um, well stated 35 um x 5 um
     - 383.61
   * - pocket_n18_stage2
     - pocket of two wells, four rings
     - M2 (nfet_01v8, 128.03/0.5 um in 7 fingers) and M4 (stack of 4 x 5 um at W = 16 um) of the sizing
     - 1106.40
   * - pocket_n5_pair
     - two pockets 6.3 um apart, six rings
     - M15 (nfet_g5v0d10v5, 600/0.74 um in 10 fingers) and M12 (8/0.5 um) of the sizing, on DNW1 and DNW2
     - 1976.90
   * - pocket_n5_idpair
     - pocket, three rings
     - interdigitated nfet_g5v0d10v5 pair, 2 + 2 fingers of 2/0.5 um, nets of M11 and M12
     - 184.34
   * - lu_dev_n18_whole
     - device, p+ ring
     - nfet_01v8, 6 fingers of 28.19/5 um, one row
     - 1016.60
   * - lu_dev_n18_split
     - device, p+ ring
     - nfet_01v8, 6 fingers of 28.195/5 um, two rows
     - 1103.30
   * - lu_dev_p5_whole
     - device, n+ ring
     - pfet_g5v0d10v5, 6 fingers of 28.01/5 um, one row
     - 1065.60
   * - lu_dev_p5_split
     - device, n+ ring
     - pfet_g5v0d10v5, 6 fingers of 28.015/5 um, two rows
     - 1149.00
   * - lu_stack_n5_whole
     - stacked array, p+ ring
     - nfet_g5v0d10v5, 4 x 5 um at W = 28.06 um, one row
     - 1049.20
   * - lu_stack_n5_split
     - stacked array, p+ ring
     - nfet_g5v0d10v5, 4 x 5 um at W = 28.065 um, two rows
     - 1115.70
   * - lu_stack_p5_whole
     - stacked array, n+ ring
     - pfet_g5v0d10v5, 4 x 5 um at W = 27.97 um, one row
     - 1068.10
   * - lu_stack_p5_split
     - stacked array, n+ ring
     - pfet_g5v0d10v5, 4 x 5 um at W = 27.975 um, two rows
     - 1138.30
   * - lu_idpair_n18_whole
     - interdigitated pair, p+ ring
     - nfet_01v8, 2 + 2 fingers of 25.97/5 um, one row
     - 1381.70
   * - lu_idpair_n18_split
     - interdigitated pair, p+ ring
     - nfet_01v8, 2 + 2 fingers of 25.975/5 um, two rows
     - 1464.60
   * - lu_idpair_p5_whole
     - interdigitated pair, n+ ring
     - pfet_g5v0d10v5, 2 + 2 fingers of 25.785/5 um, one row
     - 1425.90
   * - lu_idpair_p5_split
     - interdigitated pair, n+ ring
     - pfet_g5v0d10v5, 2 + 2 fingers of 25.79/5 um, two rows
     - 1519.60
   * - lu_ccpair_n5_whole
     - common-centroid pair, p+ ring
     - nfet_g5v0d10v5, 2 + 2 fingers of 26.31/5 um, one row
     - 1065.20
   * - lu_ccpair_n5_split
     - common-centroid pair, p+ ring
     - nfet_g5v0d10v5, 2 + 2 fingers of 26.315/5 um, two rows
     - 1132.60
   * - lu_ccpair_p5_whole
     - common-centroid pair, n+ ring
     - pfet_g5v0d10v5, 2 + 2 fingers of 26.245/5 um, one row
     - 1075.50
   * - lu_ccpair_p5_split
     - common-centroid pair, n+ ring
     - pfet_g5v0d10v5, 2 + 2 fingers of 26.25/5 um, two rows
     - 1146.20
   * - lu_mirror_n18_whole
     - ratioed mirror, p+ ring
     - nfet_01v8, 1:3 interdigitated, 26.43/5 um fingers, one row
     - 1395.70
   * - lu_mirror_n18_split
     - ratioed mirror, p+ ring
     - nfet_01v8, 1:3 interdigitated, 26.435/5 um fingers, two rows
     - 1479.40
   * - lu_mirror_p5_whole
     - ratioed mirror, n+ ring
     - pfet_g5v0d10v5, 2:3 common-centroid, 26.24/5 um fingers, one row
     - 1603.80
   * - lu_mirror_p5_split
     - ratioed mirror, n+ ring
     - pfet_g5v0d10v5, 2:3 common-centroid, 26.245/5 um fingers, two rows
     - 1709.30
   * - lu_pocket_n5_whole
     - pocket, three rings
     - nfet_g5v0d10v5, 6 fingers of 28.07/5 um, one row
     - 1394.80
   * - lu_pocket_n5_split
     - pocket, three rings
     - nfet_g5v0d10v5, 6 fingers of 28.075/5 um, two rows
     - 1500.60
   * - lu_dev_n18_drawn
     - device, p+ ring
     - nfet_01v8, W = 470.2 um in 8 fingers, L = 7.725 um, three rows; failed LU.2 when drawn whole
     - 4306.90
   * - lu_mirror_p5_drawn
     - ratioed mirror, n+ ring
     - pfet_g5v0d10v5, 1:1 interdigitated, 77.935/43.72 um fingers, three rows; failed LU.3 when drawn whole
     - 15399.00
   * - pocket_netlist_crash
     - pocket of three wells, five rings
     - nfet_g5v0d10v5 stack of 0.755 um at W = 11.945 um, device of 100/6.73 um, 3:1 interdigitated mirror of 49.61/21.01 um fingers in two rows; crashed xschem 3.4.7 with its undo in memory
     - 21233.00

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

Four more rows hold the extracted pairs and mirrors to their systematic error at -20, 27 and
85 C on every corner, mismatch aside. ``pair_balance_cc`` and ``pair_balance_id`` compare the
drain currents of A and B in ccpair_n5 (VGS = 0.6 V, VDS = 1.65 V) and idpair_n18 (0.4 V,
0.9 V) within 0.1 %. ``mirror_ratio_1to4`` and ``mirror_ratio_2to3`` feed mirror_n5_1to4 and
mirror_p5_2to3 with 1 nA, hold each output at the diode's voltage, and compare the output with
four and 1.5 times the input within 0.5 %. ``signoff sim signoff/primitives.toml pair --at
temp=-20,85`` and the same for ``mirror`` gave errors of at most 0.005 % for the pairs and
0.0045 % for the 2:3 mirror. The 1:4 mirror reads -0.096 % at 85 C on every corner, where the
drain junctions at IN take part of the 1 nA.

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

Build time
----------

``make`` builds the 50 test cells and runs ``signoff run signoff/primitives.toml``, whose
faults check builds and checks planted copies of the project (three at the time of the
timings below, four since). One run of ``make clean``
followed by ``/usr/bin/time -f %e make``, in the working tree with its virtual environment in
place, took 118 s with the 25 test cells of that time, while a sizing study held all eight
cores of the machine, so it is an upper figure. The ten test cells of the first release took
13.2 s alone. The same timing of the 50 cells, in a fresh clone of commit ddb2bc5 on
2026-12-24 while only short xschem runs shared the machine, took 172.6 s, of which signoff's
DRC of all 50 took 44 s and its faults check 85 s; that ``make`` also runs the reference's
configuration.
