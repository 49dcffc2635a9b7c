* stand-in: VREF follows 0.1 x VDD through 1 Mohm and 10 nF (tau = 10 ms); after the 100 us ramp it
* is 1 % from its end after tau x ln(100 x (tau / 100 us) x (1 - exp(-100 us / tau))) = 46.0018 ms
* 3.3 Gohm from VDD to VSS draws 1 nA at 3.3 V; VO, VP and VX rest at VREF
.subckt mallard_vref vdd vss vref vo vp vx
bsrc in vss v = 0.1 * v(vdd, vss)
r1 in vref 1meg
c1 vref vss 10n
rload vdd vss 3.3g
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
