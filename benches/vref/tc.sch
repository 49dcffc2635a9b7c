v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -300 0 0 0 {name=Vdd value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l2 lab=0}
C {vsource.sym} -400 0 0 0 {name=Vss value="dc 0" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l15 lab=vss}
C {gnd.sym} -400 30 0 0 {name=l16 lab=0}
C {mallard_vref.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -80 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l5 lab=vref}
C {lab_pin.sym} -100 -30 0 0 {name=l6 lab=vo}
C {lab_pin.sym} -100 0 0 0 {name=l7 lab=vp}
C {lab_pin.sym} -100 30 0 0 {name=l8 lab=vx}
C {mallard_vref_wells.sym} 0 300 0 0 {name=xwells}
C {lab_pin.sym} 0 220 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 380 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 100 300 0 1 {name=l11 lab=vref}
C {lab_pin.sym} -100 270 0 0 {name=l12 lab=vo}
C {lab_pin.sym} -100 300 0 0 {name=l13 lab=vp}
C {lab_pin.sym} -100 330 0 0 {name=l14 lab=vx}
T {tc: box TC of VREF from 0 to 85 C and from -20 to 85 C} -300 -200 0 0 0.4 0.4 {}
C {code_shown.sym} 300 -200 0 0 {name=bench only_toplevel=true value="
.include $ROOT/cells/vref/well_junctions.spice
.include $ROOT/benches/vref/dc_state.spice
.control
set wr_vecnames
set wr_singlescale
dc temp 27 85 1
if vecmax(falsestate(-i(vdd), i(vss), v(vdd), v(vo), v(vp), v(vx), v(vref))) gt 0
  echo error: false state in the sweep from 27 to 85 C
  quit 1
end
if length(v(vref)) ne 59
  echo error: the sweep from 27 to 85 C stopped early
  quit 1
end
wrdata tc_hot.txt v(vref)
set hot = $curplot
dc temp 27 0 -1
if vecmax(falsestate(-i(vdd), i(vss), v(vdd), v(vo), v(vp), v(vx), v(vref))) gt 0
  echo error: false state in the sweep from 27 to 0 C
  quit 1
end
if length(v(vref)) ne 28
  echo error: the sweep from 27 to 0 C stopped early
  quit 1
end
wrdata tc_cold.txt v(vref)
set cold = $curplot
let top = vecmax(\{$hot\}.v(vref)) gt vecmax(v(vref)) ? vecmax(\{$hot\}.v(vref)) : vecmax(v(vref))
let bottom = vecmin(\{$hot\}.v(vref)) lt vecmin(v(vref)) ? vecmin(\{$hot\}.v(vref)) : vecmin(v(vref))
let total = mean(\{$hot\}.v(vref)) * 59 - \{$hot\}.v(vref)[0] + mean(v(vref)) * 28
let tc_ppm_per_c = 1e6 * (top - bottom) / (total / 86 * 85)
print tc_ppm_per_c
dc temp 0 -20 -1
if vecmax(falsestate(-i(vdd), i(vss), v(vdd), v(vo), v(vp), v(vx), v(vref))) gt 0
  echo error: false state in the sweep from 0 to -20 C
  quit 1
end
if length(v(vref)) ne 21
  echo error: the sweep from 0 to -20 C stopped early
  quit 1
end
wrdata tc_wide.txt v(vref)
let top = vecmax(v(vref)) gt \{$cold\}.top ? vecmax(v(vref)) : \{$cold\}.top
let bottom = vecmin(v(vref)) lt \{$cold\}.bottom ? vecmin(v(vref)) : \{$cold\}.bottom
let total = \{$cold\}.total + mean(v(vref)) * 21 - v(vref)[0]
let tc_wide_ppm_per_c = 1e6 * (top - bottom) / (total / 106 * 105)
print tc_wide_ppm_per_c
.endc
"}
