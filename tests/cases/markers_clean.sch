v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {markers_clean, a p+ ring and two dummies} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=B}
C {stacked_array.sym} 0 0 0 0 {name=x1 model=nfet_01v8 W=0.42 L=0.15 series=1 columns=1 dummies=1}
C {stacked_array.sym} 300 0 0 0 {name=x2 model=nfet_01v8 W=0.42 L=0.15 series=1 columns=1 dummies=1}
C {device.sym} 600 0 0 0 {name=M1 model=nfet_01v8 W=0.42 L=0.15 nf=1}
C {guard_ring.sym} 900 0 0 0 {name=R1 polarity=p}
N -200 0 -100 0 {lab=B}
