v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -300 0 0 0 {name=vtop1 value="dc 0 ac 1"}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=top1}
C {gnd.sym} -300 30 0 0 {name=l2 lab=0}
C {vsource.sym} -200 0 0 0 {name=vbot1 value=0}
C {lab_pin.sym} -200 -30 0 0 {name=l3 lab=bot1}
C {gnd.sym} -200 30 0 0 {name=l4 lab=0}
C {vsource.sym} 200 0 0 0 {name=vtop2 value="dc 0 ac 0"}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=top2}
C {gnd.sym} 200 30 0 0 {name=l6 lab=0}
C {vsource.sym} 300 0 0 0 {name=vbot2 value=0}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=bot2}
C {gnd.sym} 300 30 0 0 {name=l8 lab=0}
C {tb/mimarray_m.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -20 0 0 {name=l9 lab=top1}
C {lab_pin.sym} -80 20 0 0 {name=l10 lab=bot1}
C {lab_pin.sym} 80 -20 0 1 {name=l11 lab=top2}
C {lab_pin.sym} 80 20 0 1 {name=l12 lab=bot2}
C {gnd.sym} 0 60 0 0 {name=l13 lab=0}
C {code_shown.sym} -300 120 0 0 {name=control only_toplevel=false value="
* reading c at the far plate leaves out each plate's wiring to the substrate
.control
set num_threads=1
ac lin 1 1meg 1meg
let c1_ff = 1e15 * mag(i(vbot1)) / (2 * pi * 1e6)
alter @vtop1[acmag] = 0
alter @vtop2[acmag] = 1
ac lin 1 1meg 1meg
let c2_ff = 1e15 * mag(i(vbot2)) / (2 * pi * 1e6)
let c1_ff = ac1.c1_ff
let ratio_err_pct = 100 * (c1_ff / c2_ff - 1)
print c1_ff c2_ff ratio_err_pct
.endc
"}
