v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf"
template="name=M1
model=nfet_01v8
W=1
L=0.5
nf=1
guard_ring=1
spiceprefix=X
"}
V {}
S {}
E {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 -20 0 -2.5 0 {}
L 4 -2.5 -15 -2.5 15 {}
L 4 7.5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 5 -30 0 1 0.2 0.2 {}
T {@model} 30 -25 0 0 0.2 0.2 {}
T {W=@W L=@L nf=@nf} 30 -10 0 0 0.2 0.2 {}
T {guard ring @guard_ring} 30 5 0 0 0.15 0.15 {}
T {D} 22.5 -27.5 0 0 0.15 0.15 {layer=7}
T {S} 22.5 17.5 0 0 0.15 0.15 {layer=7}
T {B} 22.5 -7.5 0 0 0.15 0.15 {layer=7}
