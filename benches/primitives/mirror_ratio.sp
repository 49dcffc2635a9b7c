* ratio of two mirrors fed 1 nA, each output held at its diode's voltage
i4 0 n4 1n
xn4 n4 n4o 0 0 mirror_n5_1to4
en4 n4x 0 n4 0 1
vn4 n4x n4o 0
ip3 p3 0 1n
xp3 p3 p3o vdd vdd mirror_p5_2to3
ep3 p3x 0 p3 0 1
vp3 p3o p3x 0
vdd vdd 0 {vdd}
.control
op
let ratio_n = 100 * (i(vn4) / 4e-9 - 1)
let ratio_p = 100 * (i(vp3) / (1.5e-9) - 1)
let vn = v(n4)
let vp = {vdd} - v(p3)
echo "n_1to4_error_pct = $&ratio_n"
echo "p_2to3_error_pct = $&ratio_p"
echo "n_1to4_vgs = $&vn"
echo "p_2to3_vsg = $&vp"
.endc
.end
