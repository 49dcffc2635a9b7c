Inputs written for the tests of mallard_cells. The .mag files are hand-written:
box_1x2um.mag is a 1 um x 2 um metal 1 box at magscale 1 2 (5 nm units), box_lambda.mag a
1 um x 0.3 um metal 2 box in 10 nm units, and truncated.mag, garbled_rect.mag and not_magic.mag
are damaged on purpose.

The .spice files are hand-written stand-ins for the reference core, with its ports, for the
tests of the sizing benches: passive_core.spice holds capacitive dividers of known ratio,
rc_core.spice one RC charge of 100 ms, and mismatch_core.spice one diode-connected transistor.

The markers_* files are hand-written inputs of the marker check. markers_clean.mag (magscale 1 2)
holds a 3 um x 2 um p+ tap ring, 0.17 um wide, under its guard ring marker, and two dummy markers.
One dummy is over an nmos channel of the cell itself and the other over the channel of the subcell
markers_device.mag, which is in 10 nm units. markers_clean.sch declares that ring and two dummies.
The other layouts are the clean one with one fault each: markers_tap_gap.mag opens the tap ring by
0.1 um under a closed marker, markers_marker_gap.mag opens the marker over a closed tap ring,
markers_bare.mag has its markers over no tap and no channel, and markers_stray.mag adds a comment
shape without a label and one with an unknown label. markers_two_rings.sch declares an n+ ring that
the layout does not have, and markers_garbled.sch ends inside an open brace.

stack_netlists/ holds the LVS netlists that `mallard build` wrote for the four stacked-array
test cells before the array moved onto the shared row placement. They are generated, not
hand-written, and the test compares only their device and subcircuit lines.

pocket_netlist_crash/ holds the schematics that `mallard build` wrote for a pocket test cell of
a stacked array, a device and a ratioed mirror, which xschem 3.4.7 could not netlist with its
undo in memory. They are generated, except that the symbols and the two primitive schematics are
named without a folder, so the test puts mallard_cells/symbols and this folder on the xschem
library path. Its netlist holds 12 transistors: 1 in the cell, 3 in the stack and 8 in the mirror.
The test of a sheet of many schematics writes copies of the stack's schematic under other
names into its own temporary folder.

vref_standins/ holds hand-written stand-ins for the reference cell and its well junctions, for
the hand calculations of the reference's benches. Each defines mallard_vref with an ideal source,
resistors or capacitors whose figure is known by hand (its first lines give the value), and an
empty mallard_vref_wells. Each also draws current from VDD and holds VO, VP and VX at VREF, so
that the benches' state check passes. vref_bench_without_wells.spice is a hand-written op bench
that leaves out the well junction include.

redrawn_sizing.json is the sizing table of the first study after `python -m
mallard_cells.vref.sizing --redraw` drew M3 in two rows. It is generated, and the tests of the
redrawn section of the sizing report read its record of what changed.

vref_sizing_variant_d.json is the variant C table of commit 170e844 with its variant set to D and
drawn again by mallard_cells.vref.sizing.report.redraw, so that M4 sits in the substrate and M2
alone in the stage-two pocket. It is generated, says so in its own "generated" entry, and holds
sizes that were not searched for D. The tests of the layout generator, the extracted junction
check, the dummy repair and the schematic generator draw variant D from it.

extraction/ holds hand-written inputs of mallard_cells.vref.extraction. two_devices.ext is a cut
of a flat Magic extraction in its own form, with M4's drain-end dummy (its first terminal empty,
its second holding 185600 squares of 5 nm, 4.64 um2) and M4's first series device, and a MIM
unit that the reader passes over. two_devices.spice holds the same two devices as ext2spice
writes them, the dummy with the whole VO node (52.7069 um2) in place of its empty terminal.

junction_check/ holds the inputs of the extracted junction check; its README gives them.

second_extraction/ holds the drawing of the small layout on which KLayout's split of shared
diffusion is compared with Magic's; its README gives it.

vref_false_states/ holds hand-written stand-ins for the reference core in false states, for the
tests of the benches' state check: VDD sourcing or returning a set current (supply.spice), a
set current that bypasses VSS (ground_leak.spice), VO, VP, VX and VREF held at set voltages
(nodes.spice), a current that turns back into VDD above 60 C (tc_returns_when_hot.spice) and a
VREF with no value below -10.5 C (tc_no_solution_when_cold.spice). The tests give each its
parameters with .param lines.
