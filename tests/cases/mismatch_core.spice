* one diode-connected nfet_01v8 fed through 1 Gohm, for mismatch draws
.subckt vref_core vdd vss vo vp vx vref
x1 vref vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rbias vdd vref 1g
rvo vo vss 1
rvp vp vss 1
rvx vx vss 1
.ends vref_core
