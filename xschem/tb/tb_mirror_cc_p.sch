v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out held at v(in), so that channel-length modulation adds nothing to the ratio} 140 80 0 0 0.2 0.2 {}
C {tb/mirror_cc_p_m.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -40 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 40 -60 0 1 {name=l2 lab=out}
C {lab_pin.sym} 0 60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
C {vsource.sym} -300 0 0 0 {name=vvdd value=\{vdd\}}
C {lab_pin.sym} -300 -30 0 0 {name=l5 lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l6 lab=0}
C {vsource.sym} -100 0 0 0 {name=vref value=0}
C {lab_pin.sym} -100 -30 0 0 {name=l7 lab=in}
C {lab_pin.sym} -100 30 0 0 {name=l8 lab=ref}
C {isource.sym} -200 0 0 0 {name=iref value=\{iref\}}
C {lab_pin.sym} -200 -30 0 0 {name=l9 lab=ref}
C {gnd.sym} -200 30 0 0 {name=l10 lab=0}
C {vcvs.sym} 200 0 0 0 {name=ehold value=1}
C {lab_pin.sym} 200 -30 0 1 {name=l11 lab=hold}
C {gnd.sym} 200 30 0 0 {name=l12 lab=0}
C {lab_pin.sym} 160 -20 0 0 {name=l13 lab=in}
C {gnd.sym} 160 20 0 0 {name=l14 lab=0}
C {vsource.sym} 300 0 0 0 {name=vsense value=0}
C {lab_pin.sym} 300 -30 0 1 {name=l15 lab=out}
C {lab_pin.sym} 300 30 0 1 {name=l16 lab=hold}
C {code_shown.sym} -300 120 0 0 {name=control only_toplevel=false value="
* vdd for runs by hand; the corner's later .param vdd wins
.param vdd=3.3
.param iref=10u
.control
set num_threads=1
op
let ratio_err_pct = 100 * (i(vsense) / (2 * i(vref)) - 1)
print ratio_err_pct
.endc
"}
