* drain leakage of a shorted L = 5 um dummy at 0.15 V: drawn junction area, zero area, area left out
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 27
vd1 d1 0 0.15
x1 d1 0 d1 0 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.2436 ps=2.84 w=0.42 l=5
vd2 d2 0 0.15
x2 d2 0 d2 0 sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=0.42 l=5
vd3 d3 0 0.15
x3 d3 0 d3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=5
.control
op
let drawn = -1e15*i(vd1)
let zero = -1e15*i(vd2)
let omitted = -1e15*i(vd3)
print drawn zero omitted
.endc
.end
