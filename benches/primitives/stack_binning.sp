* diode-connected 4 x 5 um stack against one kit device of L = 20 um
xdut d d 0 0 stack_n18_4x5
vd d 0 0.3
xref r r 0 0 sky130_fd_pr__nfet_01v8 L=20 W=0.42
vr r 0 0.3
.control
op
let ratio = i(vd) / i(vr)
echo "stack_over_single = $&ratio"
.endc
.end
