* stand-in: VREF = 0.1 V x (1 - 1e-3 (VDD - 1.2 V)), line sensitivity 1001.05 ppm/V over 1.2 to 3.3 V
* 3.3 Gohm from VDD to VSS draws 1 nA at 3.3 V; VO, VP and VX rest at VREF
.subckt mallard_vref vdd vss vref vo vp vx
bref vref vss v = 0.1 * (1 - 1e-3 * (v(vdd, vss) - 1.2))
rload vdd vss 3.3g
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
