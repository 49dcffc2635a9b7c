* stand-in: as startup_10ms with tau = 2 s, still 8 % from its end when the 5 s transient stops
* 3.3 Gohm from VDD to VSS draws 1 nA at 3.3 V; VO, VP and VX rest at VREF
.subckt mallard_vref vdd vss vref vo vp vx
bsrc in vss v = 0.1 * v(vdd, vss)
r1 in vref 1meg
c1 vref vss 2u
rload vdd vss 3.3g
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
