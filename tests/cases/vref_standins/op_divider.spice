* stand-in: 2.3 Gohm over 1 Gohm from VDD, so 1.000 nA from VDD at 3.3 V and VREF = 1000 mV;
* VO, VP and VX rest at VREF
.subckt mallard_vref vdd vss vref vo vp vx
r2 vdd vref 2.3g
r1 vref vss 1g
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
