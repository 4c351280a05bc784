v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gb at mid supply; ga follows the drain difference with a gain of 1e4} -100 120 0 0 0.2 0.2 {}
C {vsource.sym} -400 0 0 0 {name=vvdd value=\{vdd\}}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l2 lab=0}
C {isource.sym} 0 100 0 0 {name=itail value=40u}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=s}
C {gnd.sym} 0 130 0 0 {name=l4 lab=0}
C {res.sym} -40 -100 0 0 {name=rla value=50k}
C {lab_pin.sym} -40 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -40 -70 0 0 {name=l6 lab=da}
C {res.sym} 40 -100 0 0 {name=rlb value=50k}
C {lab_pin.sym} 40 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 40 -70 0 1 {name=l8 lab=db}
C {vsource.sym} 300 0 0 0 {name=vcm value=\{vdd/2\}}
C {lab_pin.sym} 300 -30 0 1 {name=l9 lab=gb}
C {gnd.sym} 300 30 0 0 {name=l10 lab=0}
C {vcvs.sym} -200 0 0 0 {name=eloop value=1e4}
C {lab_pin.sym} -200 -30 0 0 {name=l11 lab=ga}
C {lab_pin.sym} -200 30 0 0 {name=l12 lab=gb}
C {lab_pin.sym} -240 -20 0 0 {name=l13 lab=da}
C {lab_pin.sym} -240 20 0 0 {name=l14 lab=db}
C {tb/diffpair_cc_n_m.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -40 -60 0 0 {name=l15 lab=da}
C {lab_pin.sym} 40 -60 0 1 {name=l16 lab=db}
C {lab_pin.sym} -80 -20 0 0 {name=l17 lab=ga}
C {lab_pin.sym} 80 -20 0 1 {name=l18 lab=gb}
C {lab_pin.sym} 0 60 0 1 {name=l19 lab=s}
C {gnd.sym} 80 20 0 0 {name=l20 lab=0}
C {code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
* vdd for runs by hand; the corner's later .param vdd wins
.param vdd=3.3
.control
set num_threads=1
op
let offset_mv = 1000 * (v(ga) - v(gb))
print offset_mv
.endc
"}
