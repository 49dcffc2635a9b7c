* stand-in: 1 pF from VDD over 99 pF to VSS with 1 Gohm, so VREF/VDD rises to -40.0 dB at 10 kHz
.subckt mallard_vref vdd vss vref vo vp vx
c2 vdd vref 1p
c1 vref vss 99p
r1 vref vss 1g
rvo vo vss 1meg
rvp vp vss 1meg
rvx vx vss 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
