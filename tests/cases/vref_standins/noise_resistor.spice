* stand-in: 1 Mohm on VREF with 1 pF, fed from VDD through 99 Mohm, so VREF is 33 mV and the noise is
* sqrt(4 k T x 0.99 Mohm x 99.9 Hz) = 1.2804 uVrms at 27 C (pole at 161 kHz); VO, VP and VX rest at VREF
.subckt mallard_vref vdd vss vref vo vp vx
r1 vref vss 1meg
r2 vdd vref 99meg
c1 vref vss 1p
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
