magic
tech sky130A
timestamp 0
<< ndiff >>
rect 0 75 30 117
rect 45 75 75 117
<< nmos >>
rect 30 75 45 117
<< end >>
