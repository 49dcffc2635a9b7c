Reference layout
================

The layout of ``mallard_vref`` is written by ``mallard_cells.vref.layout`` from the sizing table
``cells/vref/sizing.json`` and the primitives alone, so a new sizing gives a new layout without
hand edits. ``make vref`` builds it into ``build/vref/mag/mallard_vref.mag`` beside the schematic
and the benches. The cell is 122.80 x 61.12 um (7505.5 um2 against the 8000 um2 of the area row):
the outline is the capacitors' metal 3 sheet, and every device lies under it.

.. image:: vref_layout.png
   :alt: mallard_vref as built, devices under the outlines of the capacitor sheet and metal 5 plate

The picture is made from the built cell by
``python benches/review/layout_picture.py build/vref/mag/mallard_vref.mag doc/vref_layout.png``.
Metal 3 to 5 and the MIM units are drawn as outlines.

Floorplan
---------

Stage two runs along the bottom and stage one along the top. M3 sits at the lower left in its
two rows, the stage-two pocket (on VO) to its right with M2's p-well (on VP) and M4's p-well
(on VREF), and M1 and M14 above the pocket in the substrate. The M15 pocket is turned a quarter
so that its 60 um fingers run along the top edge, followed by the M12 pocket, M11 and M13. The
generator refuses a table that lists a device in another pocket than the floorplan draws, or a
device in a p-well whose body in the table is VSS (design review V7), so M1 and M11 stay in the
substrate beside M2 and M12. Boxes are the outsides of the guard rings with the metal 2 stubs
that leave them, in um from the lower left corner of the cell, as ``layout.floorplan`` placed
them for ``make vref`` of this change.

.. list-table::
   :header-rows: 1

   * - part
     - x
     - y
     - size
   * - M3, two rows of 11 fingers
     - 0.500 to 61.145
     - 0.460 to 42.250
     - 60.645 x 41.790
   * - stage-two pocket, M2 and M4
     - 61.945 to 107.700
     - 0.460 to 25.110
     - 45.755 x 24.650
   * - M1 stack
     - 61.945 to 95.615
     - 25.710 to 28.860
     - 33.670 x 3.150
   * - M14 stack
     - 61.945 to 95.795
     - 29.660 to 34.190
     - 33.850 x 4.530
   * - M15 pocket, turned
     - 0.500 to 67.880
     - 42.850 to 56.100
     - 67.380 x 13.250
   * - M12 pocket
     - 72.220 to 80.440
     - 42.850 to 54.530
     - 8.220 x 11.680
   * - M11
     - 81.240 to 85.500
     - 46.950 to 50.470
     - 4.260 x 3.520
   * - M13
     - 86.300 to 92.560
     - 42.850 to 53.370
     - 6.260 x 10.520

Devices are wired on local interconnect, metal 1 and metal 2. Each part joins its own terminals
inside its rings (sources to the ring, a diode's gate to its drain, every drain in a pocket to
the pocket's n+ ring) and leaves on metal 2 stubs. The trunks are VREF along the bottom edge,
VO up the right side with branches under stage one and above it, VP between the stage-two
pocket and M1, VX above M11 and M13, and VDD along the top of stage one only. The guard rings on
VSS are joined by metal 1 bridges and reach the metal 3 sheet through via stacks where a ring
crosses a gap between capacitor units (10 stacks). The supply pins lie on metal 2 at the cell
edge (VSS on the left, VDD on the top, VREF on the bottom), and the probe pins vo, vp and vx are
labelled on their trunks.

Capacitors and shield
---------------------

CO (four units) and CR (three units) are sky130_fd_pr__cap_mim_m3_1 units of 30 x 30 um, drawn
by ``mallard_cells.vref.capacitors`` on one VSS metal 3 sheet in a grid of 4 x 2 slots at the
capm.2a spacing of 0.84 um. CR fills the bottom row from the left over stage two, the fourth
slot of that row is left free, and CO fills the top row over stage one. The metal 4 plates of
each capacitor are joined across the gaps and drop in the free slot by via 3 onto a metal 3 pad,
1.34 um from every unit (capm.11), and by via 2 onto metal 2. The VO landing joins the VO trunk,
and the VREF landing runs to M4's source column. A metal 5 plate on VSS covers the whole sheet,
tied to a metal 4 island in the free slot. The plate is drawn in the cell, so signoff's
extraction sees it. No VDD metal lies under CR, whose row ends below stage one, and no VDD wire
comes within 2.6 um of a VO or VREF wire (``test_no_vdd_metal_under_cr_or_beside_vo_and_vref``). The LEF, with metal 5 blocked over the plate, is not written yet
(``unbuilt:vref:metal5_shield``).

Wells and junctions
-------------------

The generator measures every deep n-well and p-well of the drawn cell from its dnwell and nwell
paint (``mallard_cells.vref.junction_check.measure_wells``), writes them to
``build/vref/wells.json`` and writes the benches' well-junction file
``cells/vref/well_junctions.spice`` from those measurements. All seven wells measure exactly
their sizing-table figures (ratio 1.0000 on every area and perimeter), the turned M15 pocket
included.

The extracted junction check (``make vref-extracted``) sums, per node, the drain and source
junctions that leak into VP and VREF and holds them and the measured wells to 0.8 to 1.2 of the
table. In ``make vref-extracted`` of this change, on the netlist with the shorted dummies' drawn
junctions (next section), it gives 1.000 of the table's area into VP and into VREF, with every
well at 1.000. Run by hand on signoff's netlist as it stands
(``--netlist build/extracted/mallard_vref.spice``), the same sums are 1.99 and 1.60 times the
table, which is the extraction fault described next.

Shorted dummies in the extraction
---------------------------------

Each stacked array ends in two dummies whose drain and source are one node (design review R17).
Magic's extractor records such a device with its diffusion on one terminal and none on the
other, and ext2spice, which writes signoff's netlist, then puts the whole node's junction area
in place of that none. In signoff's netlist the dummy on VO at the end of M4 carries
52.7 um2 of VO diffusion inside VREF's p-well (4.64 um2 drawn), the dummy on VP at the end of
M1 carries 21.7 um2 of VP diffusion in the substrate (0.12 um2 drawn), and the dummy on VO at
the end of M14 carries 55.7 um2 (0.29 um2 drawn). The junction from VO into VREF leaks far more
than the layout does, and the tc row reads 302.1, 373.1 and 265.6 ppm/C at tt, ss and ff.
Magic's own record of M4's dummy also holds less than drawn, 4.64 um2 where the outer diffusion
and half of the inner one give 6.96 um2 (``test_the_drawn_vo_diffusion_of_m4_matches_the_table``
measures the drawn strip). With the extractor's figures in place of ext2spice's, the tc row
read 153.9, 160.6 and 137.0 ppm/C in a run of the own check below while it still took the
shorted devices from the flat extraction; the committed check takes them from the drawing.

The tc row therefore stays open with a reason starting with ``tool:`` in ``signoff/pending``.
The own check that stands in (``python -m mallard_cells.vref.extraction``) takes signoff's
extracted netlist, gives each of the six shorted devices the junctions that the generator
draws for it (the table's dummy entries), holds every other transistor to a flat Magic
extraction of the same cell, and runs the project's tc bench on it at tt, ss and ff with
signoff's MIM corners. It fails above 150 ppm/C. ``make vref-tc`` runs it, and it is the command
of the ``m3_half_width`` fault. The stacked array is not changed for this, because a dummy with
its outer diffusion on the body conducts (R17).

Second extraction
-----------------

The repaired netlist is held to a second extraction of the GDS that signoff's Magic wrote
(``build/extracted/mallard_vref.gds``), made with KLayout 0.30.12 by
``mallard_cells.vref.second_extraction``. Every layer number comes from the kit's
``sky130A.lyp``. One MOS4 extractor is run for nfet_01v8 and one for nfet_g5v0d10v5, whose gates
lie under the thick-oxide layer (hvi). Diffusion, contacts, local interconnect, metal 1 and
metal 2, which carries the labels, are connected. The body of each transistor is the p-region
under its gate, either the substrate or a p-well inside deep n-well, and each is tied through
its p+ taps.

KLayout and Magic 8.3.629 split a diffusion region in the same way. Every gate that touches the
region gets an equal share of its area and of its whole perimeter, the edges along the gates
included, whatever the widths of the gates. The small layout in
``tests/cases/second_extraction`` shows this with both tools. They differ only on a device whose
drain and source are one net. KLayout keeps its two sides as separate terminals with their own
shares, while Magic records one side and ext2spice writes the whole node on the other, as
described under Shorted dummies in the extraction. The repaired netlist gives those six devices
their drawn shares, so all 56 transistors can be compared one by one.

Devices are paired by model, w, l, gate, body and the unordered pair of drain and source nets.
The nets inside a stack count as alike, and drain and source may be swapped between the two
extractions. A pair holds when each of AD, AS, PD and PS agrees within 0.001 um2 or um. That is
above the rounding of a figure written to six significant digits and below the 0.002 um2 and
0.005 um by which a 5 nm step moves a shared junction of the narrowest device (w 0.8 um). In
the run below all 56 pairs hold, and no figure differs by more than 1e-14. Signoff's raw netlist,
compared in the same way, differs on exactly the six shorted dummies.

The table gives the drain and source junctions summed by net and body, area in um2 and
perimeter in um, from KLayout, from the repaired netlist and from signoff's raw Magic netlist.
The nets inside the stacks are summed as inner. It was printed by
``python -m mallard_cells.vref.second_extraction --gds build/extracted/mallard_vref.gds
--repaired build/vref/repaired/mallard_vref.spice --raw build/extracted/mallard_vref.spice``
on the extraction of this change.

=====  ====  ============  =============  ==========  ==============  ===============  ============
net    body  area KLayout  area repaired  area Magic  perim. KLayout  perim. repaired  perim. Magic
=====  ====  ============  =============  ==========  ==============  ===============  ============
vdd    vo         69.6000        69.6000     69.6000        482.3200         482.3200      482.3200
vdd    vx          1.1600         1.1600      1.1600          8.5800           8.5800        8.5800
vss    vss        69.2056        69.2056    137.5992        487.7200         487.7200      968.6800
vref   vss        64.9716        64.9716     64.9716        455.0400         455.0400      455.0400
vref   vref        9.2800         9.2800     13.9200         65.1600          65.1600       97.7400
vo     vss         3.4800         3.4800     58.8700         25.7400          25.7400      410.9300
vo     vref        9.2800         9.2800     59.6669         65.1600          65.1600      523.9700
vo     vo         52.2000        52.2000     52.2000        361.7400         361.7400      361.7400
vo     vp         21.2164        21.2164     21.2164        148.6400         148.6400      148.6400
vp     vss         0.4640         0.4640     22.0284          4.3600           4.3600      156.2700
vp     vp         21.2164        21.2164     21.2164        148.6400         148.6400      148.6400
vx     vss         0.2900         0.2900      0.2900          2.5800           2.5800        2.5800
vx     vx          1.1600         1.1600      1.1600          8.5800           8.5800        8.5800
inner  vss         1.7640         1.7640      1.7640         19.3200          19.3200       19.3200
inner  vref       10.0800        10.0800     10.0800         97.2600          97.2600       97.2600
=====  ====  ============  =============  ==========  ==============  ===============  ============

KLayout and the repaired netlist agree on every row. The raw Magic figures differ only in the
five rows that hold the six shorted dummies, where ext2spice has counted the whole node again
(59.67 um2 of VO diffusion on VREF bodies where 9.28 um2 is drawn, for example). The MIM
capacitors, the wiring capacitance and the p-well and deep n-well junctions are not compared,
because the second extraction does not extract them.

False states and solver tolerance
---------------------------------

ngspice tries plain Newton, gmin stepping and source stepping for an operating point, and then,
by default, a transient of 10 us whose end it takes as the answer. The nodes of this cell charge
for seconds through picoamps, so that end is no DC solution. On the repaired netlist the tc
bench of the first layout change read 9051.4 ppm/C for tc_wide at reltol 1e-4 and 7838.9 ppm/C
for tc at 1e-5 (tt), each after one such transient in ngspice's log (design review W3). In a
trial run of this change with a source on VSS, another state of that kind took 25.7 uA from VDD
with the VDD and VSS currents equal and every node inside the rails, so a check of the state
alone would not have caught it.

Every bench therefore includes ``benches/vref/dc_state.spice``, which turns the transient
fallback off, so that a point that does not converge stops the run, and defines the state
check of the reference schematic page (section Testbenches). The tc bench sweeps out from
27 C: up to 85 C, down to 0 C and on from 0 to -20 C, each sweep starting from the solution of
the last. It prints tc_ppm_per_c once the first two are complete and tc_wide_ppm_per_c after
the third, and fails any sweep that stops early. Its sweep data go to ``tc_hot.txt``,
``tc_cold.txt`` and ``tc_wide.txt``, which the second computation joins.

The own tc check on the repaired netlist gives these figures in ppm/C, from the tc bench of
this change at ngspice's default tolerance, at reltol 1e-4, and at reltol 1e-4 with abstol
1e-16 (``tests/test_extraction.py`` runs the same decks).

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - default
     - reltol 1e-4
     - reltol 1e-4, abstol 1e-16
   * - tc
     - tt, ss, ff
     - 138.04, 134.85, 140.98
     - 137.92, 134.81, 140.98
     - 136.92, 134.84, 140.98
   * - tc_wide
     - tt, ss, ff
     - 172.04, 145.78, 169.39
     - not printed
     - not printed

The tc figure agrees within 0.13 ppm/C between the two tolerances. At reltol 1e-4 the sweep below
0 C gets no further than -5 C at tt, -12 C at ss and -19 C at ff, where gmin and source stepping
fail, so tc_wide has no figure at that tolerance (a listed miss). With abstol 1e-16 as well,
VREF at 0 C and tt reads about 12 uV lower and the tc figure 1.1 ppm/C lower (also a listed
miss), and at the default reltol that abstol moves tc_wide at tt from 172.0 to 174.8 ppm/C. The
cold end of the extracted netlist is settled only to about ten microvolts. In a trial run of
this change, not kept as a command, the same netlist with the parallel fingers of each device
merged into one instance swept down to -20 C at reltol 1e-4, so the trouble lies in how ngspice
solves the many parallel fingers rather than in the circuit. The old
sweep, which started from scratch at 0 C and at -20 C, read 137.1, 137.3 and 141.0 ppm/C; its
first point at ss lay 28 uV above the one that the new sweep and separate operating points
agree on.

Temperature ops
---------------

The tc figure has a second method in ``mallard_cells.vref.temperature_ops``. It runs the op bench,
with its state check, once for each whole degree from 0 to 85 C at reltol 1e-4 on the repaired
netlist. The point at 27 C starts from scratch, and the others follow it up to 85 C and down to
0 C, each started from its neighbour's solution by a ``.nodeset`` of every circuit node. The box
figure of those points is held to the tc bench at the default tolerance within 2 ppm/C at tt,
ss and ff. ``python -m mallard_cells.vref.temperature_ops --netlist
build/vref/repaired/mallard_vref.spice --out build/vref/temperature_ops`` of this change gave the
figures below in 236 s, and ``tests/test_temperature_ops.py`` runs the same comparison. Of its
258 operating points, only the start at ss needed gmin stepping.

.. list-table::
   :header-rows: 1

   * - corner
     - operating points (ppm/C)
     - tc bench (ppm/C)
     - difference
   * - tt
     - 137.18
     - 138.04
     - -0.87
   * - ss
     - 136.12
     - 134.85
     - +1.27
   * - ff
     - 141.08
     - 140.98
     - +0.09

From 27 to 85 C the two methods agree within 3.3 uV point by point, and from 0 to 26 C they
differ by 8 to 37 uV. VREF at 0 C is the top of the box at tt and ss, so the cold end sets the
difference. In a trial run, nodesets written with 17 digits instead of the shortest form of the
same numbers moved the cold points by up to 15 uV and gave 137.93, 134.77 and 141.08 ppm/C, so
the margin at ss depends on how the seed is written. At reltol 1e-5 the chains up to 85 C
converged, but the chains down failed at 7 C (tt), 16 C (ss) and 12 C (ff).

An earlier review's op decks gave 123.9 ppm/C at tt. That figure was not reproduced. Trial runs
of op decks of this change, each from scratch with ``.temp``, gave 138.04, 134.85 and 140.98
ppm/C at the default tolerance and 137.91 at tt at reltol 1e-4. The same decks at gmin 1e-12 gave
1846.7 ppm/C, and without the well junctions 144.2 ppm/C at tt.

Rows on the schematic and after extraction
------------------------------------------

Schematic: ``signoff sim signoff/vref.toml BENCH --corner C --schematic`` (signoff 1.6c) on the
netlist of the first layout change, and for tc and tc_wide on the benches of the state check
(section False states). Extracted: ``signoff run signoff/vref.toml`` (signoff 1.6c) with the
benches of the state check. Drawn dummies: ``python -m mallard_cells.vref.extraction tc --all``
on the repaired netlist of that extraction. Mismatch is 30 samples at tt.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - corner
     - schematic
     - extracted
     - drawn dummies
   * - tc (150 ppm/C)
     - tt, ss, ff
     - 144.0, 148.3, 140.5
     - 302.1, 373.1, 265.6
     - 138.0, 134.9, 141.0
   * - ls (1000 ppm/V)
     - tt, ss, ff
     - 459.6, 484.1, 497.5
     - 459.9, 479.8, 496.0
     - 466.4, 488.2, 500.9
   * - psrr (-40 dB)
     - tt, ss, ff
     - -55.2, -54.7, -56.2
     - -50.5, -50.3, -50.8
     - -51.3, -51.2, -51.7
   * - supply_current (1 nA)
     - tt, ss, ff
     - 0.129, 0.059, 0.283
     - 0.129, 0.059, 0.283
     - 0.129, 0.059, 0.283
   * - mc_vref (10 %)
     - tt
     - 0.41 %
     - 0.42 %
     - not run
   * - area (8000 um2)
     - cell
     - none
     - 7505.5
     - not run
   * - tc_wide, stretch (150 ppm/C)
     - tt, ss, ff
     - 209.0, 216.0, 194.5
     - 244.5, 302.1, 214.8
     - 172.0, 145.8, 169.4
   * - supply_current_hot, stretch (1 nA)
     - tt, ss, ff
     - 3.90, 2.11, 7.43
     - 3.89, 2.10, 7.44
     - not run
   * - startup, stretch (10 ms)
     - tt, ss, ff
     - 95.7, 169.5, 56.0
     - 103.1, 178.5, 60.3
     - 101.6, 176.8, 59.5
   * - noise, stretch (100 uVrms)
     - tt, ss, ff
     - not run
     - 13.8, 11.1, 15.6
     - not run

After extraction ls, psrr, supply_current, mc_vref and area are met and their pending rows are
dropped. The extracted netlist loses about 4.4 dB of PSRR against the schematic, and with the
dummies' drawn junctions it still loses 3.5 dB, so most of the loss does not come from the
dummies. The extraction carries 1874 fF of wiring capacitance. The start-up at ss and 0 C after
extraction, the design target of design review V6, was not run.

Stack form
----------

M1, M4 and M14 are drawn as stacked arrays on one diffusion strip, with uncontacted inner
diffusions at the poly spacing of 0.21 um. The other form, one kit generator device (nf = 1) per
series device joined drain to source on metal 1 with kit devices as dummies, was drawn once for
each of the three and compared by ``python benches/review/stack_forms.py WORKDIR``, whose output
is ``benches/review/stack_forms.txt``. Both forms were clean in Magic's full rules and matched
their decks in netgen. The leakage is the body current of the diode-connected stack with its
drawn junctions, at ss and 85 C, biased at VO = 1 V, VP = 0.26 V and VREF = 0.13 V.

.. list-table::
   :header-rows: 1

   * - device
     - form
     - inner nodes (um2)
     - drain end (um2)
     - leakage (pA)
     - ringed area (um2)
   * - M1
     - stacked array
     - 0.504
     - 0.464
     - 1.031
     - 95.96
   * - M1
     - kit devices
     - 1.392
     - 0.232
     - 1.608
     - 102.33
   * - M4
     - stacked array
     - 10.080
     - 9.280
     - 14.598
     - 607.74
   * - M4
     - kit devices
     - 27.840
     - 4.640
     - 23.455
     - 649.98
   * - M14
     - stacked array
     - 1.260
     - 1.160
     - 0.839
     - 143.19
   * - M14
     - kit devices
     - 3.480
     - 0.580
     - 1.695
     - 153.44

The kit form halves the drain end, but each of its inner nodes carries a contacted source and
drain, 2.8 times the array's diffusion, so it leaks 1.56 to 2.02 times as much in 6.6 to 7.2 %
more area. At the sizing report's operating point at ss, 85 C and 3.3 V it leaks 1.58 to 1.71
times as much. The stacked array is kept for all three.

Faults and markers
------------------

Two faults of ``signoff/vref.toml`` patch the generator. ``vo_short_vdd`` runs the VDD trunk on
to the VO trunk through a metal 2 resistor of well under an ohm, because signoff cannot extract
a cell whose ports vdd and vo are one net; it fails the ls row. ``m4_gate_open`` leaves out the
link from M4's gate to M2's well, and LVS fails with M4's four gates on a net of their own. The
fault of the sizing table, ``m3_half_width``, cannot fail the tc row while that row is open, so
its command is the own tc check (``make vref-tc``), which must print a corner that fails. On M3
at half width it read 371.7, 362.4 and 401.3 ppm/C at tt, ss and ff in the fault run of
``signoff run signoff/vref.toml`` with the benches of the state check.

The marker check (``python -m mallard_cells.vref.layout --check-markers``) holds the built cell
to the rings and dummies that the table asks for: 12 p+ rings (one around every device, one
outside every pocket), 3 n+ rings on the deep n-wells and 6 dummies, each closed over its tap or
over a channel.
