* stand-in: VREF of 100 mV from an ideal source, which VDD does not feed, and a current source of
* {supply} from VDD to VSS, so VDD sources {supply}; a negative value returns current into VDD
.subckt mallard_vref vdd vss vref vo vp vx
bref vref vss v = 0.1
isupply vdd vss dc {supply}
rvo vo vref 1meg
rvp vp vref 1meg
rvx vx vref 1meg
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
