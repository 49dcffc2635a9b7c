* stand-in: 3.2 Gohm over 0.1 Gohm from VDD (1 nA at 3.3 V, VREF at 100 mV) and {leak} from VDD to
* ground, which bypasses VSS, so the VDD and VSS currents differ by leak / (1 nA + leak) of the VDD
* current: 0.990 % at 10.0 pA and 1.0097 % at 10.2 pA
.subckt mallard_vref vdd vss vref vo vp vx
ileak vdd 0 dc {leak}
rtop vdd vref 3.2g
rbottom vref vss 0.1g
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
