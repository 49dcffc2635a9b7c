* stand-in: 99 Gohm over 1 Gohm with 1 pF to VSS, so VREF/VDD is -40.0 dB at 1 Hz and falls above 160 Hz;
* VO, VP and VX rest at VREF
.subckt mallard_vref vdd vss vref vo vp vx
r2 vdd vref 99g
r1 vref vss 1g
c1 vref vss 1p
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
