v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="* guard ring @name polarity @polarity net @#0:net_name"
lvs_format="* guard ring @name polarity @polarity net @#0:net_name"
template="name=R1
polarity=p
"}
V {}
S {}
E {}
B 5 -2.5 -2.5 2.5 2.5 {name=B dir=inout}
B 4 -20 -40 20 -20 {fill=false}
B 4 -15 -35 15 -25 {fill=false}
L 4 0 -20 0 0 {}
T {@name} 25 -40 0 0 0.2 0.2 {}
T {@polarity+ guard ring} 25 -27.5 0 0 0.15 0.15 {}
