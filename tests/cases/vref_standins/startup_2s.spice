* stand-in: as startup_10ms with tau = 2 s, still 8 % from its end when the 5 s transient stops
.subckt mallard_vref vdd vss vref vo vp vx
bsrc in vss v = 0.1 * v(vdd, vss)
r1 in vref 1meg
c1 vref vss 2u
rvo vo vss 1meg
rvp vp vss 1meg
rvx vx vss 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
