magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 160 150 190 234
<< ndiff >>
rect 100 150 160 234
rect 190 150 250 234
<< psubdiff >>
rect 0 0 600 34
rect 0 366 600 400
<< psubdiffcont >>
rect 0 34 34 366
rect 566 34 600 366
<< comment >>
rect 0 0 600 34
rect 0 366 600 400
rect 0 34 34 366
rect 566 34 600 190
rect 566 210 600 366
rect 160 150 190 234
rect 360 150 390 234
use markers_device  xdevice
timestamp 0
transform 1 0 300 0 1 0
box 0 150 150 234
<< labels >>
rlabel comment 0 0 600 34 0 mallard_guard_ring
rlabel comment 160 150 190 234 0 mallard_dummy
rlabel comment 360 150 390 234 0 mallard_dummy
<< end >>
