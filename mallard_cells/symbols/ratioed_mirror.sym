v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -40 -40 40 40 {fill=false}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
L 4 40 0 60 0 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=IN dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=OUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {@model} -35 -35 0 0 0.15 0.15 {}
T {W=@W L=@L} -35 -20 0 0 0.15 0.15 {}
T {@ratio @order} -35 -5 0 0 0.15 0.15 {}
T {dummies @dummies} -35 10 0 0 0.15 0.15 {}
T {ring @guard_ring} -35 25 0 0 0.15 0.15 {}
T {IN} -17.5 -55 0 0 0.1 0.1 {layer=7}
T {OUT} 22.5 -55 0 0 0.1 0.1 {layer=7}
T {S} 2.5 45 0 0 0.1 0.1 {layer=7}
T {B} 45 -12.5 0 0 0.1 0.1 {layer=7}
