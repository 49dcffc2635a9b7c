* current of the kit's pw2dn diode at both terminals, and VO of M15 over M14 with M15's pocket on VDD
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 27
va a 0 0.5
vc c 0 3.3
xd a c sky130_fd_pr__model__parasitic__diode_pw2dn area=750 perim=150
vdd vdd 0 3.3
x15 vdd vo vo vo sky130_fd_pr__nfet_g5v0d10v5 w=540 l=0.75 nf=9 ad=87 as=87 pd=602.9 ps=602.9
x14 vo vo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpocket vo vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=750 perim=150
.control
op
let anode = 1e15 * i(va)
let cathode = -1e15 * i(vc)
print anode cathode v(vo)
altermod xd:diodeint rs = 1e6
altermod xpocket:diodeint rs = 1e6
op
let anode = 1e15 * i(va)
let cathode = -1e15 * i(vc)
print anode cathode v(vo)
.endc
.end
