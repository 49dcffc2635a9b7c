v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="* deep n-well pocket @name wells @wells thick_oxide @thick_oxide net @#0:net_name substrate @#1:net_name"
lvs_format="* deep n-well pocket @name wells @wells thick_oxide @thick_oxide net @#0:net_name substrate @#1:net_name"
template="name=P1
wells=1
thick_oxide=0
"}
V {}
S {}
E {}
B 5 -2.5 -2.5 2.5 2.5 {name=DNW dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=SUB dir=inout}
B 4 -30 -50 30 -10 {fill=false dash=4}
B 4 -20 -40 20 -20 {fill=false}
L 4 0 -10 0 0 {}
L 4 -30 50 30 50 {}
L 4 0 50 0 57.5 {}
T {@name} 35 -50 0 0 0.2 0.2 {}
T {deep n-well pocket} 35 -37.5 0 0 0.15 0.15 {}
T {@wells p-well(s), thick oxide @thick_oxide} 35 -25 0 0 0.15 0.15 {}
T {p-well} -15 -35 0 0 0.1 0.1 {}
T {DNW} 5 -7.5 0 0 0.15 0.15 {layer=7}
T {SUB} 5 42.5 0 0 0.15 0.15 {layer=7}
