* VREF charged through 100 Mohm into 1 nF, tau = 100 ms
.subckt vref_core vdd vss vo vp vx vref
rcharge vdd vref 100meg
cref vref vss 1n
rvo vo vss 1
rvp vp vss 1
rvx vx vss 1
.ends vref_core
