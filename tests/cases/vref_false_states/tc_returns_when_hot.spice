* stand-in: VREF of 100 mV from an ideal source and a current from VDD to VSS of
* 1 nA x (60 - T) / 33 C, so VDD sources current up to 60 C and takes it back above
.subckt mallard_vref vdd vss vref vo vp vx
bref vref vss v = 0.1
bsupply vdd vss i = 1n * (60 - temper) / 33
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
