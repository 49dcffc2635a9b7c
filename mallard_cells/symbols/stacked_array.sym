v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 20 -30 20 -22.5 {}
L 4 20 22.5 20 30 {}
L 4 7.5 -22.5 20 -22.5 {}
L 4 7.5 22.5 20 22.5 {}
L 4 7.5 -27.5 7.5 27.5 {}
L 4 -20 0 -2.5 0 {}
L 4 -2.5 -25 -2.5 25 {}
L 4 7.5 0 20 0 {}
L 4 2.5 -10 2.5 10 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=inout}
T {@name} 5 -35 0 1 0.2 0.2 {}
T {@model stack} 30 -30 0 0 0.2 0.2 {}
T {W=@W L=@L} 30 -15 0 0 0.2 0.2 {}
T {@series in series x @columns} 30 0 0 0 0.15 0.15 {}
T {dummies @dummies, guard ring @guard_ring} 30 12.5 0 0 0.15 0.15 {}
T {D} 22.5 -27.5 0 0 0.15 0.15 {layer=7}
T {S} 22.5 17.5 0 0 0.15 0.15 {layer=7}
T {B} 22.5 -7.5 0 0 0.15 0.15 {layer=7}
