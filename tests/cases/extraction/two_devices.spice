* hand-written: the two devices of two_devices.ext as ext2spice writes them, the shorted one
* with the whole node in place of its empty terminal
.subckt mallard_vref vdd vss vref vo vp vx
X0 vo vref vo vref sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=52.7069 ps=475.1 w=16 l=5
X1 vo vp m4_n1_1 vref sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=1.68 ps=16.21 w=16 l=5
X2 vref vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 vo vss 1.5f
.ends
