v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 0 100 0 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vref dir=out}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vo dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vp dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vx dir=inout}
T {@symname} -60 -15 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {vdd} 5 -57.5 0 0 0.15 0.15 {}
T {vss} 5 42.5 0 0 0.15 0.15 {}
T {vref} 75 -5 0 1 0.15 0.15 {}
T {vo} -75 -35 0 0 0.15 0.15 {}
T {vp} -75 -5 0 0 0.15 0.15 {}
T {vx} -75 25 0 0 0.15 0.15 {}
T {probe pins: leave open} -75 45 0 0 0.1 0.1 {}
