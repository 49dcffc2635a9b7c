* capacitive dividers in place of the reference core: VREF/VDD 1/100, VO/VDD 1/10
.subckt vref_core vdd vss vo vp vx vref
cdirect vdd vref 1p
cref vref vss 99p
rref vref vss 1e12
cupper vdd vo 1p
clower vo vss 9p
rvo vo vss 1e12
cvp vp vss 1p
rvp vp vss 1e12
rvx vx vss 1e12
.ends vref_core
