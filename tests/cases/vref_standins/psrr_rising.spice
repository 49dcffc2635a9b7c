* stand-in: 1 pF from VDD over 99 pF to VSS with 1 Gohm, so VREF/VDD rises to -40.0 dB at 10 kHz
* 3.3 Gohm from VDD to VSS draws 1 nA at 3.3 V; 999 Gohm from VDD holds VREF at 3.3 mV (-60 dB at DC);
* VO, VP and VX rest at VREF
.subckt mallard_vref vdd vss vref vo vp vx
c2 vdd vref 1p
c1 vref vss 99p
r1 vref vss 1g
r2 vdd vref 999g
rload vdd vss 3.3g
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
