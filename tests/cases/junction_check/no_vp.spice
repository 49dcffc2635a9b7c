* hand-written: an extraction that lost the vp label, so Magic named that net a_1203_877#
.subckt rule vdd vss vo vp vx vref
X0 vo a_1203_877# a_1203_877# a_1203_877# sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=3 ps=7 w=10 l=0.5
X2 vref vref vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=4 as=1.5 ps=4 w=8 l=5
X6 a_1203_877# a_1203_877# m1_n1 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=9 ps=9 w=1 l=1
.ends
