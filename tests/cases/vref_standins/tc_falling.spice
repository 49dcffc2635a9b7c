* stand-in: VREF = 0.1 V x (1 - 1e-4 (T - 27)), box TC 100.155 ppm/C over 0 to 85 C, 100.055 over -20 to 85 C
* 3.3 Gohm from VDD to VSS draws 1 nA at 3.3 V; VO, VP and VX rest at VREF
.subckt mallard_vref vdd vss vref vo vp vx
bref vref vss v = 0.1 * (1 - 1e-4 * (temper - 27))
rload vdd vss 3.3g
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
