magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 400
<< labels >>
rlabel metal1 10 10 20 20 0 A
port 1 nsew
<< end >>
