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

Another sizing table, such as the variant D test table, is drawn into a build folder of its own,
and its schematic with it, so that the committed files stay those of ``cells/vref/sizing.json``::

    python -m mallard_cells.vref.layout --table TABLE --out build/vref_d --wells build/vref_d/well_junctions.spice
    python -m mallard_cells.vref.generate --table TABLE --out build/vref_d
    python -m mallard_cells.cli netlist build/vref_d/mallard_vref.sch --out build/vref_d

DRC and LVS then run from a signoff configuration in that folder that includes
``signoff/vref.limits.toml`` and names ``build/vref_d/mag`` and ``build/vref_d/mallard_vref.spice``
(``signoff run build/vref_d/vref_d.toml --only drc,lvs``). ``signoff extract`` writes
``build/extracted/mallard_vref.spice`` for either, so ``make vref-tc`` must run again before the
tests that read the extraction of ``make vref``.

Floorplan
---------

Stage two runs along the bottom and stage one along the top. M3 sits at the lower left in its
two rows, and its drain and gate (VREF) leave by its right side. The stage-two pocket (on VO)
holds M2's p-well (on VP) and M4's p-well (on VREF) side by side. Where the pocket fits beside
M3 under the sheet, it lies flat to the right of M3. Where it does not, as for the committed
table with M3 in 15 fingers, it is turned a quarter clockwise, so that M2's well lies above M4's,
and it is placed where M4's source column passes under the CR landing. M1 and M14 sit above the
pocket in the substrate. The M15 pocket is turned a quarter so that its 40 um fingers run along
the top edge, followed by the M12 pocket, M11 and M13. Stage one rests on the parts of stage two
under its span, and the turned pocket with M1 and M14 rises beside it. The generator refuses a
table that lists a device in another pocket than the floorplan draws, or a device in a p-well
whose body in the table is VSS (design review V7), so M1 and M11 stay in the substrate beside
M2 and M12. Boxes are the outsides of the guard rings with the metal 2 stubs that leave them, in
um from the lower left corner of the cell, as ``layout.floorplan`` placed them for ``make vref``
of this change.

.. list-table::
   :header-rows: 1

   * - part
     - x
     - y
     - size
   * - M3, two rows of 15 fingers
     - 0.500 to 82.605
     - 0.275 to 43.105
     - 82.105 x 42.830
   * - stage-two pocket, M2 and M4, turned
     - 83.405 to 108.055
     - 0.460 to 46.215
     - 24.650 x 45.755
   * - M1 stack
     - 83.405 to 117.075
     - 46.815 to 49.765
     - 33.670 x 2.950
   * - M14 stack
     - 83.405 to 117.255
     - 50.565 to 55.095
     - 33.850 x 4.530
   * - M15 pocket, turned
     - 0.500 to 48.180
     - 43.705 to 60.635
     - 47.680 x 16.930
   * - M12 pocket
     - 52.520 to 60.740
     - 43.705 to 55.385
     - 8.220 x 11.680
   * - M11
     - 61.540 to 65.800
     - 46.305 to 52.825
     - 4.260 x 6.520
   * - M13
     - 66.600 to 72.860
     - 43.705 to 50.225
     - 6.260 x 6.520

Magic draws the implants of a 5 V tap 0.275 um beyond the tap, outside the drawn boxes, so M3
sits that far above the bottom edge and the outline that the generator reports counts them.

The generator draws variants C and D of the sizing table and refuses any other. In variant D
the stage-two pocket holds M2's p-well alone, and M4 stands in the substrate in its own p+ ring,
its body on VSS, to the right of the pocket with their bottoms aligned. M1 and M14 then sit
above M4 rather than above the pocket. M4's drain column is joined across the gap to the
pocket's n+ ring on VO, which leaves upward along the pocket's left side for the VO branch under
stage one. M4's gate leaves upward for the VP channel and its source downward for the VREF trunk.
For ``tests/cases/vref_sizing_variant_d.json`` (the sizes of the first variant C table, with M3
in 11 fingers and M15 in 6 fingers of 60 um) the pocket lies flat, stage one spans stage two,
and the cell keeps the outline of the capacitor sheet, 7505.5 um2.

.. list-table::
   :header-rows: 1

   * - part, variant D
     - x
     - y
     - size
   * - M3, two rows of 11 fingers
     - 0.500 to 61.445
     - 0.275 to 41.765
     - 60.945 x 41.490
   * - stage-two pocket, M2
     - 62.245 to 72.985
     - 0.460 to 24.810
     - 10.740 x 24.350
   * - M4 stack
     - 73.785 to 107.455
     - 0.460 to 19.110
     - 33.670 x 18.650
   * - M1 stack
     - 73.785 to 107.455
     - 25.410 to 28.560
     - 33.670 x 3.150
   * - M14 stack
     - 73.785 to 107.635
     - 29.360 to 33.890
     - 33.850 x 4.530
   * - M15 pocket, turned
     - 0.500 to 68.180
     - 42.365 to 55.315
     - 67.680 x 12.950
   * - M12 pocket
     - 72.520 to 80.740
     - 42.365 to 54.045
     - 8.220 x 11.680
   * - M11
     - 81.540 to 85.800
     - 46.465 to 49.985
     - 4.260 x 3.520
   * - M13
     - 86.600 to 92.860
     - 42.365 to 52.885
     - 6.260 x 10.520

Devices are wired on local interconnect, metal 1 and metal 2. Each part joins its own terminals
inside its rings (sources to the ring, a diode's gate to its drain, every drain in a pocket to
the pocket's n+ ring) and leaves on metal 2 stubs. VREF runs from M3 down the gap at its right
to the bottom edge, and on to M4, up that gap to the side of a turned pocket or along the bottom
edge under a flat row. VO has a branch under stage one, which starts between the stage-one
pockets, a trunk up the right side and a return above stage one. Where stage two rises beside
stage one, the branch climbs to the return in the gap between them, and the turned pocket joins
the trunk along the bottom edge under the free slot. VP runs between the stage-two pocket and
M1, VX above M11 and M13, and VDD along the top edge over the M15 pocket and down between the
stage-one pockets. The guard rings on VSS are joined by metal 1 bridges and reach the metal 3
sheet through via stacks where a ring crosses a gap between capacitor units (7 stacks for the
committed table, 10 for the variant D table). The supply pins lie on metal 2 at the cell edge
(VSS on the left, VDD on the top, VREF on the bottom), and the probe pins vo, vp and vx are
labelled on their trunks.

Capacitors and shield
---------------------

CO (four units) and CR (three units) are sky130_fd_pr__cap_mim_m3_1 units of 30 x 30 um, drawn
by ``mallard_cells.vref.capacitors`` on one VSS metal 3 sheet in a grid of 4 x 2 slots at the
capm.2a spacing of 0.84 um. CR fills the bottom row from the left over stage two, the fourth
slot of that row is left free, and CO fills the top row over stage one. The metal 4 plates of
each capacitor are joined across the gaps and drop in the free slot by via 3 onto a metal 3 pad,
1.34 um from every unit (capm.11), and by via 2 onto metal 2. The VO landing joins the VO trunk,
and the VREF landing runs to M4's source column. The turned pocket lays that column across the
landing, which drops straight onto it. Where the turned pocket also lies across the VO landing's
way to the trunk, that landing drops onto the pocket's n+ ring on VO below it. In variant D the
column lies in the substrate, and the landing runs across to it and down it to the source's via,
on metal 2 over the parts it passes. The landing routes are refused where they would come within
0.14 um of metal 2 of another net. A metal 5 plate on VSS covers the whole sheet, tied to a metal 4 island in the free
slot. The plate is drawn in the cell, so signoff's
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

In variant D the sizing scales a third set on its own, the diffusions inside M4's stack (nets
``m4_n*``) to the substrate. The check sums that set in the same way and holds it to 0.8 to 1.2 of
the table too. It is checked wherever the table or the extraction holds any of it, so a layout
that draws M4 in the substrate fails against a variant C table. On the repaired netlist of the
variant D test table all three sums are 1.000 of the table (vp 21.68 um2, vref 74.25 um2,
m4_inner 10.08 um2 and 97.26 um), with the three pockets' wells at 1.000.

Shorted dummies in the extraction
---------------------------------

Each stacked array ends in two dummies whose drain and source are one node (design review R17).
Magic's extractor records such a device with its diffusion on one terminal and none on the
other, and ext2spice, which writes signoff's netlist, then puts the whole node's junction area
in place of that none. In signoff's netlist the dummy on VO at the end of M4 carries
52.7 um2 of VO diffusion inside VREF's p-well (4.64 um2 drawn), the dummy on VP at the end of
M1 carries 21.6 um2 of VP diffusion in the substrate (0.12 um2 drawn), and the dummy on VO at
the end of M14 carries 60.3 um2 (0.29 um2 drawn). The junction from VO into VREF leaks far more
than the layout does, and the tc row reads 198.5, 225.6 and 195.1 ppm/C at tt, ss and ff
(``signoff run signoff/vref.toml`` on this layout; 302.1, 373.1 and 265.6 on the first one).
Magic's own record of M4's dummy also holds less than drawn, 4.64 um2 where the outer diffusion
and half of the inner one give 6.96 um2 (``test_the_drawn_vo_diffusion_of_m4_matches_the_table``
measures the drawn strip). On the first layout, with the extractor's figures in place of
ext2spice's, the tc row read 153.9, 160.6 and 137.0 ppm/C in a run of the own check below while
it still took the shorted devices from the flat extraction; the committed check takes them from
the drawing.

In variant D both dummies of M4 sit in the substrate with their gates on VSS. The repair pairs
them with the table's dummy entries by model, size, gate and body as before, and on the variant D
test table it repairs the same six devices.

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
     - 138.31, 140.57, 148.93
     - 138.29, 140.57, 148.93
     - 138.30, 140.57, 148.93
   * - tc_wide
     - tt, ss, ff
     - 152.86, 135.64, 166.84
     - not printed
     - not printed

The tc figure agrees within 0.03 ppm/C between the two tolerances, and within 0.01 ppm/C with
abstol 1e-16 as well. At reltol 1e-4 the sweep below 0 C gets no further than -12 C at tt and
-16 C at ss and ff, where gmin and source stepping fail, so tc_wide has no figure at that
tolerance (a listed miss). On the layout of the earlier table (M3 in 11 fingers) the abstol
moved VREF at 0 C and tt by about 12 uV and the tc figure by 1.1 ppm/C, and the cold end of that
extracted netlist was settled only to about ten microvolts. In a trial run of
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
figures below in 352 s, and ``tests/test_temperature_ops.py`` runs the same comparison. All of its
258 operating points converged by plain Newton.

.. list-table::
   :header-rows: 1

   * - corner
     - operating points (ppm/C)
     - tc bench (ppm/C)
     - difference
   * - tt
     - 138.39
     - 138.31
     - +0.08
   * - ss
     - 140.58
     - 140.57
     - +0.01
   * - ff
     - 148.99
     - 148.93
     - +0.06

From 27 to 85 C the two methods agree within 3.5 uV point by point, and from 0 to 26 C they
differ by up to 24 uV (ss). VREF at 85 C is the top of the box at every corner, so the cold end
does not set the figure.

The remaining figures of this section are from the layout of the earlier table (M3 in 11
fingers), where VREF at 0 C was the top of the box at tt and ss and the two methods differed by
8 to 37 uV at the cold end. There, nodesets written with 17 digits instead of the shortest form
of the same numbers moved the cold points by up to 15 uV and gave 137.93, 134.77 and 141.08
ppm/C, so the margin at ss depended on how the seed is written. At reltol 1e-5 the chains up to
85 C converged, but the chains down failed at 7 C (tt), 16 C (ss) and 12 C (ff). An earlier
review's op decks gave 123.9 ppm/C at tt, which was not reproduced. Op decks each from scratch
with ``.temp`` gave 138.04, 134.85 and 140.98 ppm/C at the default tolerance and 137.91 at tt at
reltol 1e-4. The same decks at gmin 1e-12 gave 1846.7 ppm/C, and without the well junctions
144.2 ppm/C at tt.

Rows on the schematic and after extraction
------------------------------------------

Schematic: ``signoff sim signoff/vref.toml tc ls psrr op noise startup --schematic`` (signoff
1.6c) on the netlist of this change. Extracted: ``signoff run signoff/vref.toml`` (signoff 1.6c)
on this change. Drawn dummies: ``python -m mallard_cells.vref.extraction tc --all`` on the
repaired netlist of that extraction. Mismatch is 30 samples at tt.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - corner
     - schematic
     - extracted
     - drawn dummies
   * - tc (150 ppm/C)
     - tt, ss, ff
     - 138.3, 140.4, 148.3
     - 198.5, 225.6, 195.1
     - 138.3, 140.6, 148.9
   * - ls (1000 ppm/V)
     - tt, ss, ff at 27 C
     - 800.6, 836.8, 813.3
     - 799.9, 832.4, 810.5
     - 801.6, 840.3, 819.1
   * - psrr (-40 dB)
     - tt, ss, ff
     - -56.4, -55.7, -57.3
     - -51.6, -51.4, -51.9
     - -52.4, -52.3, -52.8
   * - supply_current (1 nA)
     - tt, ss, ff
     - 0.183, 0.083, 0.410
     - 0.183, 0.082, 0.411
     - 0.183, 0.082, 0.411
   * - mc_vref (10 %)
     - tt
     - 0.54 %
     - 0.55 %
     - not run
   * - area (8000 um2)
     - cell
     - none
     - 7505.5
     - not run
   * - tc_wide, stretch (150 ppm/C)
     - tt, ss, ff
     - 192.4, 187.5, 189.7
     - 160.5, 182.6, 157.7
     - 152.9, 135.6, 166.8
   * - supply_current_hot, stretch (1 nA)
     - tt, ss, ff
     - 5.24, 2.69, 10.38
     - 5.21, 2.66, 10.38
     - not run
   * - startup, stretch (10 ms)
     - tt, ss, ff
     - 80.1, 132.0, 49.2
     - 85.5, 134.6, 52.7
     - 84.3, 134.1, 51.9
   * - noise, stretch (100 uVrms)
     - tt, ss, ff
     - 15.5, 13.7, 16.7
     - 14.4, 12.2, 15.7
     - not run

At the specification's corners (tt, ss and ff at 27 C) every binding row but tc is met after
extraction, and tc stands as a 'tool:' row with the own check at 148.9 ppm/C at ff, 0.7 % under
the limit. LS from 1.2 to 3.3 V fails its limit at 85 C at tt, ss and ff, with 1652, 2743 and
1374 ppm/V on the generated netlist of the sizing (sizing report, Variants C and D), and stays
open in ``signoff/pending`` with the crossings. The extracted netlist loses about 4.8 dB of
PSRR against the schematic, and with the dummies' drawn junctions it still loses 4 dB, so most of
the loss does not come from the dummies. The start-up at ss and 0 C after extraction was not
run; the sizing's run of the generated netlist gives 1578 ms (sizing report, Variants C and D).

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
