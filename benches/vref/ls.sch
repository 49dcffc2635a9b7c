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
T {ls: line sensitivity of VREF from 1.2 to 3.3 V} -300 -200 0 0 0.4 0.4 {}
C {code_shown.sym} 300 -200 0 0 {name=bench only_toplevel=true value="
.include $ROOT/cells/vref/well_junctions.spice
.include $ROOT/benches/vref/dc_state.spice
.control
set wr_vecnames
set wr_singlescale
dc vdd 1.2 3.3 0.01
if vecmax(falsestate(-i(vdd), i(vss), v(vdd), v(vo), v(vp), v(vx), v(vref))) gt 0
  echo error: false state in the supply sweep
  quit 1
end
if length(v(vref)) ne 211
  echo error: the sweep from 1.2 to 3.3 V stopped early
  quit 1
end
let vr = v(vref)
let ls_ppm_per_v = 1e6 * (vecmax(vr) - vecmin(vr)) / (mean(vr) * 2.1)
print ls_ppm_per_v
wrdata ls_sweep.txt v(vref)
.endc
"}
