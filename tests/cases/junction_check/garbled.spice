* hand-written: rule.spice with the parameters of X3 garbled (as 0.5 has no =)
.subckt rule vdd vss vo vp vx vref
* M2 in the vp p-well: its drain on vo counts for vp; its source on its own body counts for nothing
X0 vo vp vp vp sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=3 ps=7 w=10 l=0.5
* a dummy of the vref p-well with drain, source and body on vref: nothing
X1 vref vref vref vref sky130_fd_pr__nfet_01v8 ad=2 pd=5 as=4 ps=9 w=16 l=5
* M3 in the substrate: its drain on vref counts for vref; its source on vss in vss: nothing
X2 vref vref vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=4 as=1.5 ps=4 w=8 l=5
* M4 in the vref p-well: the drain on vo and the inner node both count for vref
X3 vo vp m4_n1 vref sky130_fd_pr__nfet_01v8 ad=0.25 pd=1.5 as 0.5 ps=2 w=16 l=5
* a source on vp in the vref p-well counts for both nodes
X4 m4_n1 vp vp vref sky130_fd_pr__nfet_01v8 ad=0.125 pd=1 as=0.75 ps=3 w=16 l=5
* a gate on vref counts for nothing
X5 vo vref vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=100 pd=100 as=100 ps=100 w=1 l=1
* M1 in the substrate, its drain on vp, written on two lines
X6 vp vp m1_n1 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3
+ as=9 ps=9 w=1 l=1
* a shorted dummy on vp in the substrate: both terminals count for vp
X7 vp vss vp vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=4 w=1 l=5
C0 vp vss 1.5f
XC1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
