* stand-in: 3.3 Gohm from VDD to VSS (1 nA at 3.3 V) and VO, VP, VX and VREF held by ideal sources
* at {vo_at}, {vp_at}, {vx_at} and {vref_at} volts above VSS
.subckt mallard_vref vdd vss vref vo vp vx
rload vdd vss 3.3g
vvo vo vss dc {vo_at}
vvp vp vss dc {vp_at}
vvx vx vss dc {vx_at}
vvref vref vss dc {vref_at}
.ends mallard_vref
.subckt mallard_vref_wells vdd vss vref vo vp vx
.ends mallard_vref_wells
