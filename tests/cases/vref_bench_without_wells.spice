* op bench of the reference with its well junctions left out
Vdd vdd 0 dc {vdd}
xdut vdd 0 vref vo vp vx mallard_vref
.control
op
let idd_na = -1e9 * i(vdd)
print idd_na
.endc
.end
