Inputs written for the tests of mallard_cells. The .mag files are hand-written:
box_1x2um.mag is a 1 um x 2 um metal 1 box at magscale 1 2 (5 nm units), box_lambda.mag a
1 um x 0.3 um metal 2 box in 10 nm units, and the others are damaged on purpose.

The .spice files are hand-written stand-ins for the reference core, with its ports, for the
tests of the sizing benches: passive_core.spice holds capacitive dividers of known ratio,
rc_core.spice one RC charge of 100 ms, and mismatch_core.spice one diode-connected transistor.
