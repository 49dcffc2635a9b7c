v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -40 -50 40 50 {fill=false}
L 4 -60 -30 -40 -30 {}
L 4 -60 30 -40 30 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 -20 50 -20 70 {}
L 4 20 50 20 70 {}
L 4 40 0 60 0 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=DA dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=GA dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=SA dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=DB dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=GB dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=SB dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {@model ABAB} -35 -45 0 0 0.15 0.15 {}
T {W=@W L=@L} -35 -25 0 0 0.15 0.15 {}
T {@fingers + @fingers} -35 -5 0 0 0.15 0.15 {}
T {dummies @dummies} -35 15 0 0 0.15 0.15 {}
T {ring @guard_ring} -35 30 0 0 0.15 0.15 {}
T {DA} -17.5 -65 0 0 0.1 0.1 {layer=7}
T {GA} -57.5 -42.5 0 0 0.1 0.1 {layer=7}
T {SA} -17.5 55 0 0 0.1 0.1 {layer=7}
T {DB} 22.5 -65 0 0 0.1 0.1 {layer=7}
T {GB} -57.5 17.5 0 0 0.1 0.1 {layer=7}
T {SB} 22.5 55 0 0 0.1 0.1 {layer=7}
T {B} 45 -12.5 0 0 0.1 0.1 {layer=7}
