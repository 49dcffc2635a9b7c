v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -300 0 0 0 {name=Vdd value="dc \{vdd\} ac 1" savecurrent=false}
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
T {psrr: VREF/VDD from 1 Hz to 10 kHz} -300 -200 0 0 0.4 0.4 {}
C {code_shown.sym} 300 -200 0 0 {name=bench only_toplevel=true value="
.include $ROOT/cells/vref/well_junctions.spice
.include $ROOT/benches/vref/dc_state.spice
.control
set wr_vecnames
set wr_singlescale
op
if vecmax(falsestate(-i(vdd), i(vss), v(vdd), v(vo), v(vp), v(vx), v(vref))) gt 0
  echo error: false state in the operating point
  quit 1
end
ac dec 20 1 10k
let rejection = vdb(vref)
let psrr_worst_db = vecmax(rejection)
let psrr_10k_db = rejection[length(rejection) - 1]
print psrr_worst_db psrr_10k_db
wrdata psrr_sweep.txt vdb(vref)
.endc
"}
