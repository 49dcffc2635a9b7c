Hand-written inputs of mallard_cells.vref.junction_check, for tests/test_junction_check.py.

rule.spice is a small flat netlist in the form that `signoff extract` writes, with one line of
comment above each device saying what it adds to the sums into vp and vref: M2's drain on vo in
the vp p-well counts for vp, a dummy with drain, source and body on vref adds nothing, a source
on vp in the vref p-well counts for both nodes, a gate counts for nothing, and one device runs on
a continuation line. By hand, vp holds 12 um2 and 32 um and vref 3.125 um2 and 11.5 um.
rule_table.json holds the same devices in the sizing table's shape, and a stage-two pocket whose
wells are the pocket that the test draws by hand: a 20 um x 8 um deep n-well (160 um2, 56 um), an
L-shaped p-well on vp (16 um2, 20 um) and a 6 um x 4 um p-well on vref (24 um2, 20 um).
rule_wells.json is the wells file for that drawn pocket.

garbled.spice is rule.spice with one parameter of X3 written without its `=`, and no_vp.spice
an extraction in which the vp label was lost, so that its net is named a_1203_877#.
