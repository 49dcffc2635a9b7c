* stand-in: VREF = 0.1 V x (1 - 1e-3 (VDD - 1.2 V)), line sensitivity 1001.05 ppm/V over 1.2 to 3.3 V
.subckt mallard_vref vdd vss vref vo vp vx
bref vref vss v = 0.1 * (1 - 1e-3 * (v(vdd, vss) - 1.2))
rvo vo vss 1meg
rvp vp vss 1meg
rvx vx vss 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
