v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist mallard_vref_wells"
template="name=xwells"}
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
B 5 97.5 -2.5 102.5 2.5 {name=vref dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vo dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vp dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vx dir=inout}
T {well junctions} -60 -25 0 0 0.25 0.25 {}
T {pw2dn and ps2dn of every pocket} -60 5 0 0 0.15 0.15 {}
T {needs well_junctions.spice, instance xwells} -60 25 0 0 0.12 0.12 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
