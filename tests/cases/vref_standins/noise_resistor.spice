* stand-in: 1 Mohm on VREF with 1 pF (pole at 159 kHz), so sqrt(4 k T R x 99.9 Hz) = 1.2868 uVrms at 27 C
.subckt mallard_vref vdd vss vref vo vp vx
r1 vref vss 1meg
c1 vref vss 1p
rvo vo vss 1meg
rvp vp vss 1meg
rvx vx vss 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
