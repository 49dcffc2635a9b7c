* diode-connected 4 x 5 um stack against a chain of four kit devices with no layout
xdut d d 0 0 stack_n18_4x5
vd d 0 0.3
xm1 r r n1 0 sky130_fd_pr__nfet_01v8 L=5 W=0.42
xm2 n1 r n2 0 sky130_fd_pr__nfet_01v8 L=5 W=0.42
xm3 n2 r n3 0 sky130_fd_pr__nfet_01v8 L=5 W=0.42
xm4 n3 r 0 0 sky130_fd_pr__nfet_01v8 L=5 W=0.42
vr r 0 0.3
.control
op
let error = 100 * (i(vd) / i(vr) - 1)
let drawn = -1e12 * i(vd)
echo "current_error_pct = $&error"
echo "current_pa = $&drawn"
.endc
.end
