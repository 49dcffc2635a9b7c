v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="* substrate tap @name net @#0:net_name"
lvs_format="* substrate tap @name net @#0:net_name"
template="name=T1
"}
V {}
S {}
E {}
B 5 -2.5 -2.5 2.5 2.5 {name=B dir=inout}
B 4 -10 10 10 20 {fill=false}
L 4 0 0 0 10 {}
L 4 -10 20 10 10 {}
T {@name} 15 10 0 0 0.2 0.2 {}
