* capacitance of a 250 um2 p-well pocket over deep n-well: deep n-well at 3.3 V, p-well at 0.1 V, then both at 0.1 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
vdnw n 0 dc 3.3 ac 1
vpw p 0 dc 0.1
xd p n sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=64
.control
ac lin 1 10k 10k
let c_reverse = abs(imag(i(vdnw))) / (2*3.14159265*10e3)
print c_reverse
alter vdnw dc = 0.1
ac lin 1 10k 10k
let c_zero_bias = abs(imag(i(vdnw))) / (2*3.14159265*10e3)
print c_zero_bias
.endc
.end
