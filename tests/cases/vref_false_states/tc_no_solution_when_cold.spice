* stand-in: VREF = 0.1 V x sqrt((T + 10.5 C) / 37.5 C), which has no value below -10.5 C, so the sweep
* from 0 to -20 C cannot go past -10 C; 3.3 Gohm from VDD to VSS draws 1 nA at 3.3 V
.subckt mallard_vref vdd vss vref vo vp vx
bref vref vss v = 0.1 * sqrt((temper + 10.5) / 37.5)
rload vdd vss 3.3g
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
