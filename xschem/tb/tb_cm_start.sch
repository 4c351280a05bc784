v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supplies, references and bias} -1260 -640 0 0 0.3 0.3 {}
C {vsource.sym} -1200 -520 0 0 {name=vvdd value=\{vdd\}}
C {lab_pin.sym} -1200 -550 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1200 -490 0 0 {name=l2 lab=0}
C {vsource.sym} -1080 -520 0 0 {name=vvss value=0}
C {lab_pin.sym} -1080 -550 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -1080 -490 0 0 {name=l4 lab=0}
C {vsource.sym} -960 -520 0 0 {name=vvcm value=\{vdd/2\}}
C {lab_pin.sym} -960 -550 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} -960 -490 0 0 {name=l6 lab=0}
C {isource.sym} -840 -520 0 0 {name=ibias value=20u}
C {lab_pin.sym} -840 -550 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -840 -490 0 0 {name=l8 lab=ibias}
T {clock phases, 0.5 ns edges: P1e opens S1e, P1 opens S1 0.5 ns later, P2 closes S2 and SM after a 1 ns gap} -1260 -400 0 0 0.3 0.3 {}
C {vsource.sym} -1200 -280 0 0 {name=vp1e value="pulse(\{vdd\} 0 50n 0.5n 0.5n 51n 100n)"}
C {lab_pin.sym} -1200 -310 0 0 {name=l9 lab=p1e}
C {lab_pin.sym} -1200 -250 0 0 {name=l10 lab=0}
C {vsource.sym} -1080 -280 0 0 {name=vp1eb value="pulse(0 \{vdd\} 50n 0.5n 0.5n 51n 100n)"}
C {lab_pin.sym} -1080 -310 0 0 {name=l11 lab=p1eb}
C {lab_pin.sym} -1080 -250 0 0 {name=l12 lab=0}
C {vsource.sym} -960 -280 0 0 {name=vp1 value="pulse(\{vdd\} 0 50.5n 0.5n 0.5n 50.5n 100n)"}
C {lab_pin.sym} -960 -310 0 0 {name=l13 lab=p1}
C {lab_pin.sym} -960 -250 0 0 {name=l14 lab=0}
C {vsource.sym} -840 -280 0 0 {name=vp1b value="pulse(0 \{vdd\} 50.5n 0.5n 0.5n 50.5n 100n)"}
C {lab_pin.sym} -840 -310 0 0 {name=l15 lab=p1b}
C {lab_pin.sym} -840 -250 0 0 {name=l16 lab=0}
C {vsource.sym} -720 -280 0 0 {name=vp2 value="pulse(0 \{vdd\} 52n 0.5n 0.5n 47.5n 100n)"}
C {lab_pin.sym} -720 -310 0 0 {name=l17 lab=p2}
C {lab_pin.sym} -720 -250 0 0 {name=l18 lab=0}
C {vsource.sym} -600 -280 0 0 {name=vp2b value="pulse(\{vdd\} 0 52n 0.5n 0.5n 47.5n 100n)"}
C {lab_pin.sym} -600 -310 0 0 {name=l19 lab=p2b}
C {lab_pin.sym} -600 -250 0 0 {name=l20 lab=0}
T {input: 1 V differential full scale through 50 Ohm per side} -1260 -120 0 0 0.3 0.3 {}
C {vsource.sym} -1200 0 0 0 {name=vstep value="pulse(-0.5 0.5 101n 0.5n 0.5n 99.5n 200n)"}
C {lab_pin.sym} -1200 -30 0 0 {name=l21 lab=step}
C {lab_pin.sym} -1200 30 0 0 {name=l22 lab=0}
C {vcvs.sym} -1060 0 0 0 {name=esourcep value=0.5}
C {lab_pin.sym} -1060 -30 0 0 {name=l23 lab=sourcep}
C {lab_pin.sym} -1060 30 0 0 {name=l24 lab=vcm}
C {lab_pin.sym} -1100 -20 0 0 {name=l25 lab=step}
C {lab_pin.sym} -1100 20 0 0 {name=l26 lab=0}
C {vcvs.sym} -940 0 0 0 {name=esourcen value=-0.5}
C {lab_pin.sym} -940 -30 0 0 {name=l27 lab=sourcen}
C {lab_pin.sym} -940 30 0 0 {name=l28 lab=vcm}
C {lab_pin.sym} -980 -20 0 0 {name=l29 lab=step}
C {lab_pin.sym} -980 20 0 0 {name=l30 lab=0}
C {res.sym} -820 0 0 0 {name=rsourcep value=50 m=1}
C {lab_pin.sym} -820 -30 0 0 {name=l31 lab=sourcep}
C {lab_pin.sym} -820 30 0 0 {name=l32 lab=ap}
C {res.sym} -700 0 0 0 {name=rsourcen value=50 m=1}
C {lab_pin.sym} -700 -30 0 0 {name=l33 lab=sourcen}
C {lab_pin.sym} -700 30 0 0 {name=l34 lab=an}
T {op-amp and common-mode feedback} -620 -640 0 0 0.3 0.3 {}
C {ota_fcgb.sym} -440 -560 0 0 {name=xota}
C {lab_pin.sym} -520 -560 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -520 -540 0 0 {name=l36 lab=vss}
C {lab_pin.sym} -520 -520 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} -520 -500 0 0 {name=l38 lab=inp}
C {lab_pin.sym} -520 -480 0 0 {name=l39 lab=inn}
C {lab_pin.sym} -360 -560 0 1 {name=l40 lab=yp}
C {lab_pin.sym} -360 -540 0 1 {name=l41 lab=yn}
C {lab_pin.sym} -520 -460 0 0 {name=l42 lab=cmc}
C {lab_pin.sym} -360 -520 0 1 {name=l43 lab=vref}
C {cmfb_sc.sym} -440 -300 0 0 {name=xcmfb}
C {lab_pin.sym} -520 -300 0 0 {name=l44 lab=yp}
C {lab_pin.sym} -520 -280 0 0 {name=l45 lab=yn}
C {lab_pin.sym} -360 -300 0 1 {name=l46 lab=cmc}
C {lab_pin.sym} -520 -260 0 0 {name=l47 lab=vcm}
C {lab_pin.sym} -520 -240 0 0 {name=l48 lab=vref}
C {lab_pin.sym} -520 -220 0 0 {name=l49 lab=p1}
C {lab_pin.sym} -520 -200 0 0 {name=l50 lab=p1b}
C {lab_pin.sym} -520 -180 0 0 {name=l51 lab=p2}
C {lab_pin.sym} -520 -160 0 0 {name=l52 lab=p2b}
C {lab_pin.sym} -520 -140 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -520 -120 0 0 {name=l54 lab=vss}
T {flip-around: S1 samples the input on the bottom plate, S2 takes it to the output in hold} -60 -640 0 0 0.3 0.3 {}
C {mimarray_cs.sym} 40 -480 0 0 {name=xcs}
C {lab_pin.sym} 40 -520 0 0 {name=l55 lab=inn}
C {lab_pin.sym} 40 -440 0 0 {name=l56 lab=bp}
C {lab_pin.sym} 140 -520 0 1 {name=l57 lab=inp}
C {lab_pin.sym} 140 -440 0 1 {name=l58 lab=bn}
C {lab_pin.sym} 90 -420 0 1 {name=l59 lab=vss}
C {tgate_l.sym} 360 -500 0 0 {name=xs1p}
C {lab_pin.sym} 280 -500 0 0 {name=l60 lab=bp}
C {lab_pin.sym} 440 -500 0 1 {name=l61 lab=ap}
C {lab_pin.sym} 360 -560 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 360 -440 0 0 {name=l63 lab=p1b}
C {lab_pin.sym} 320 -560 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 320 -440 0 0 {name=l65 lab=vss}
C {tgate_l.sym} 360 -320 0 0 {name=xs1n}
C {lab_pin.sym} 280 -320 0 0 {name=l66 lab=bn}
C {lab_pin.sym} 440 -320 0 1 {name=l67 lab=an}
C {lab_pin.sym} 360 -380 0 0 {name=l68 lab=p1}
C {lab_pin.sym} 360 -260 0 0 {name=l69 lab=p1b}
C {lab_pin.sym} 320 -380 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 320 -260 0 0 {name=l71 lab=vss}
C {tgate_s1e.sym} 660 -500 0 0 {name=xs1ep}
C {lab_pin.sym} 580 -500 0 0 {name=l72 lab=inn}
C {lab_pin.sym} 740 -500 0 1 {name=l73 lab=yp}
C {lab_pin.sym} 660 -560 0 0 {name=l74 lab=p1e}
C {lab_pin.sym} 660 -440 0 0 {name=l75 lab=p1eb}
C {lab_pin.sym} 620 -560 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 620 -440 0 0 {name=l77 lab=vss}
C {tgate_s1e.sym} 660 -320 0 0 {name=xs1en}
C {lab_pin.sym} 580 -320 0 0 {name=l78 lab=inp}
C {lab_pin.sym} 740 -320 0 1 {name=l79 lab=yn}
C {lab_pin.sym} 660 -380 0 0 {name=l80 lab=p1e}
C {lab_pin.sym} 660 -260 0 0 {name=l81 lab=p1eb}
C {lab_pin.sym} 620 -380 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 620 -260 0 0 {name=l83 lab=vss}
C {tgate_s2.sym} 960 -500 0 0 {name=xs2p}
C {lab_pin.sym} 880 -500 0 0 {name=l84 lab=yp}
C {lab_pin.sym} 1040 -500 0 1 {name=l85 lab=bp}
C {lab_pin.sym} 960 -560 0 0 {name=l86 lab=p2}
C {lab_pin.sym} 960 -440 0 0 {name=l87 lab=p2b}
C {lab_pin.sym} 920 -560 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 920 -440 0 0 {name=l89 lab=vss}
C {tgate_s2.sym} 960 -320 0 0 {name=xs2n}
C {lab_pin.sym} 880 -320 0 0 {name=l90 lab=yn}
C {lab_pin.sym} 1040 -320 0 1 {name=l91 lab=bn}
C {lab_pin.sym} 960 -380 0 0 {name=l92 lab=p2}
C {lab_pin.sym} 960 -260 0 0 {name=l93 lab=p2b}
C {lab_pin.sym} 920 -380 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 920 -260 0 0 {name=l95 lab=vss}
T {merge switch and the next stage} 1160 -640 0 0 0.3 0.3 {}
C {tgate_sm.sym} 1260 -500 0 0 {name=xsmp}
C {lab_pin.sym} 1180 -500 0 0 {name=l96 lab=yp}
C {lab_pin.sym} 1340 -500 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 1260 -560 0 0 {name=l98 lab=p2}
C {lab_pin.sym} 1260 -440 0 0 {name=l99 lab=p2b}
C {lab_pin.sym} 1220 -560 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1220 -440 0 0 {name=l101 lab=vss}
C {tgate_sm.sym} 1260 -320 0 0 {name=xsmn}
C {lab_pin.sym} 1180 -320 0 0 {name=l102 lab=yn}
C {lab_pin.sym} 1340 -320 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 1260 -380 0 0 {name=l104 lab=p2}
C {lab_pin.sym} 1260 -260 0 0 {name=l105 lab=p2b}
C {lab_pin.sym} 1220 -380 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1220 -260 0 0 {name=l107 lab=vss}
C {capa.sym} 1460 -500 0 0 {name=clp m=1 value=1p}
C {lab_pin.sym} 1460 -530 0 0 {name=l108 lab=outp}
C {lab_pin.sym} 1460 -470 0 0 {name=l109 lab=0}
C {capa.sym} 1580 -500 0 0 {name=cln m=1 value=1p}
C {lab_pin.sym} 1580 -530 0 0 {name=l110 lab=outn}
C {lab_pin.sym} 1580 -470 0 0 {name=l111 lab=0}
T {the control node and the Cs' plates on it start at its operating point (start -1), at 0 V (0) or at vdd (1)} -620 -120 0 0 0.3 0.3 {}
C {bsource.sym} -560 0 0 0 {name=bcm VAR=v FUNC="start < 0 ? v(vref) + 0.5 * (v(yp) + v(yn)) - v(vcm) : start * vdd"}
C {lab_pin.sym} -560 -30 0 0 {name=l112 lab=cmset}
C {lab_pin.sym} -560 30 0 0 {name=l113 lab=0}
C {switch_ngspice.sym} -400 0 0 0 {name=scm model=start device_model=".model start sw vt=0.5 vh=0 ron=1 roff=1e15"}
C {lab_pin.sym} -400 -30 0 0 {name=l114 lab=cmset}
C {lab_pin.sym} -400 30 0 0 {name=l115 lab=cmc}
C {lab_pin.sym} -440 0 0 0 {name=l116 lab=release}
C {lab_pin.sym} -440 20 0 0 {name=l117 lab=0}
C {vsource.sym} -240 0 0 0 {name=vrelease value="pwl(0 1 1p 0)"}
C {lab_pin.sym} -240 -30 0 0 {name=l118 lab=release}
C {lab_pin.sym} -240 30 0 0 {name=l119 lab=0}
C {code_shown.sym} -1260 280 0 0 {name=params only_toplevel=false value="* defaults for runs by hand; the corner's later .param vdd wins
.param vdd=3.3
.param start=-1
* reltol 1e-4: the default 1e-3 of 1.5 V is coarser than the 1 mV that is judged
.option reltol=1e-4
"}
C {code_shown.sym} -620 280 0 0 {name=control only_toplevel=false value=".control
set num_threads=1

* the output common mode at the end of holds 6 to 8, from three starts of the control node:
* its operating point, 0 V and vdd
tran 0.1n 800n 0 0.5n
let cm = 0.5 * (v(yp) + v(yn)) - v(vcm)
meas tran cm_6 find cm at=599.5n
meas tran cm_7 find cm at=699.5n
meas tran cm_8 find cm at=799.5n
let cm_offset_mv = 1e3 * cm_8
print cm_offset_mv

alterparam start=0
reset
tran 0.1n 800n 0 0.5n
let cm = 0.5 * (v(yp) + v(yn)) - v(vcm)
meas tran cm_6 find cm at=599.5n
meas tran cm_7 find cm at=699.5n
meas tran cm_8 find cm at=799.5n
meas tran sum_p min v(inp)
meas tran sum_n min v(inn)

alterparam start=1
reset
tran 0.1n 800n 0 0.5n
let cm = 0.5 * (v(yp) + v(yn)) - v(vcm)
meas tran cm_6 find cm at=599.5n
meas tran cm_7 find cm at=699.5n
meas tran cm_8 find cm at=799.5n
meas tran sum_p min v(inp)
meas tran sum_n min v(inn)

* worst distance from the settled common mode, and the lowest summing node
let errors = vector(6)
let errors[0] = abs(tran2.cm_6 - tran1.cm_6)
let errors[1] = abs(tran2.cm_7 - tran1.cm_7)
let errors[2] = abs(tran2.cm_8 - tran1.cm_8)
let errors[3] = abs(tran3.cm_6 - tran1.cm_6)
let errors[4] = abs(tran3.cm_7 - tran1.cm_7)
let errors[5] = abs(tran3.cm_8 - tran1.cm_8)
let cm_error_mv = 1e3 * vecmax(errors)
print cm_error_mv
let sums = vector(4)
let sums[0] = tran2.sum_p
let sums[1] = tran2.sum_n
let sums[2] = tran3.sum_p
let sums[3] = tran3.sum_n
let summing_min_v = vecmin(sums)
print summing_min_v
.endc
"}
