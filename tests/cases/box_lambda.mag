magic
tech sky130A
timestamp 0
<< metal2 >>
rect -50 0 50 30
<< end >>
