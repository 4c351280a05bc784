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
C {vsource.sym} -1200 -280 0 0 {name=vp1e value="pwl(0 \{vdd\} 50n \{vdd\} 50.5n 0 \{edge(101.5n)\} 0 \{edge(102n)\} \{vdd\} \{edge(150n)\} \{vdd\} \{edge(150.5n)\} 0 \{edge(201.5n)\} 0 \{edge(202n)\} \{vdd\} \{edge(250n)\} \{vdd\} \{edge(250.5n)\} 0)"}
C {lab_pin.sym} -1200 -310 0 0 {name=l9 lab=p1e}
C {lab_pin.sym} -1200 -250 0 0 {name=l10 lab=0}
C {vsource.sym} -1080 -280 0 0 {name=vp1eb value="pwl(0 0 50n 0 50.5n \{vdd\} \{edge(101.5n)\} \{vdd\} \{edge(102n)\} 0 \{edge(150n)\} 0 \{edge(150.5n)\} \{vdd\} \{edge(201.5n)\} \{vdd\} \{edge(202n)\} 0 \{edge(250n)\} 0 \{edge(250.5n)\} \{vdd\})"}
C {lab_pin.sym} -1080 -310 0 0 {name=l11 lab=p1eb}
C {lab_pin.sym} -1080 -250 0 0 {name=l12 lab=0}
C {vsource.sym} -960 -280 0 0 {name=vp1 value="pwl(0 \{vdd\} 50.5n \{vdd\} 51n 0 \{edge(101.5n)\} 0 \{edge(102n)\} \{vdd\} \{edge(150.5n)\} \{vdd\} \{edge(151n)\} 0 \{edge(201.5n)\} 0 \{edge(202n)\} \{vdd\} \{edge(250.5n)\} \{vdd\} \{edge(251n)\} 0)"}
C {lab_pin.sym} -960 -310 0 0 {name=l13 lab=p1}
C {lab_pin.sym} -960 -250 0 0 {name=l14 lab=0}
C {vsource.sym} -840 -280 0 0 {name=vp1b value="pwl(0 0 50.5n 0 51n \{vdd\} \{edge(101.5n)\} \{vdd\} \{edge(102n)\} 0 \{edge(150.5n)\} 0 \{edge(151n)\} \{vdd\} \{edge(201.5n)\} \{vdd\} \{edge(202n)\} 0 \{edge(250.5n)\} 0 \{edge(251n)\} \{vdd\})"}
C {lab_pin.sym} -840 -310 0 0 {name=l15 lab=p1b}
C {lab_pin.sym} -840 -250 0 0 {name=l16 lab=0}
C {vsource.sym} -720 -280 0 0 {name=vp2 value="pwl(0 0 52n 0 52.5n \{vdd\} \{edge(100n)\} \{vdd\} \{edge(100.5n)\} 0 \{edge(152n)\} 0 \{edge(152.5n)\} \{vdd\} \{edge(200n)\} \{vdd\} \{edge(200.5n)\} 0 \{edge(252n)\} 0 \{edge(252.5n)\} \{vdd\})"}
C {lab_pin.sym} -720 -310 0 0 {name=l17 lab=p2}
C {lab_pin.sym} -720 -250 0 0 {name=l18 lab=0}
C {vsource.sym} -600 -280 0 0 {name=vp2b value="pwl(0 \{vdd\} 52n \{vdd\} 52.5n 0 \{edge(100n)\} 0 \{edge(100.5n)\} \{vdd\} \{edge(152n)\} \{vdd\} \{edge(152.5n)\} 0 \{edge(200n)\} 0 \{edge(200.5n)\} \{vdd\} \{edge(252n)\} \{vdd\} \{edge(252.5n)\} 0)"}
C {lab_pin.sym} -600 -310 0 0 {name=l19 lab=p2b}
C {lab_pin.sym} -600 -250 0 0 {name=l20 lab=0}
T {input: 1 V differential full scale through 50 Ohm per side} -1260 -120 0 0 0.3 0.3 {}
C {vsource.sym} -1200 0 0 0 {name=vstep value="pwl(0 -0.5 \{edge(101n)\} -0.5 \{edge(101.5n)\} 0.5 \{edge(201n)\} 0.5 \{edge(201.5n)\} -0.5)"}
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
T {the control node starts at its operating point: a switch holds it there through op and opens 1 ps into the run} -620 -120 0 0 0.3 0.3 {}
C {bsource.sym} -560 0 0 0 {name=bcm VAR=v FUNC="v(vref) + 0.5 * (v(yp) + v(yn)) - v(vcm)"}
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
* every clock and input edge after freeze moves past the end of the run
.param freeze=1
.func edge(t) \{t + (t > freeze ? 1 : 0)\}
"}
C {code_shown.sym} -620 280 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames

* samples of -0.5, +0.5 and -0.5 V; the second and third hold edges are judged
* a 0.25 ns step limit: at 1 ns the judged time moved by 0.8 ns and the final value by 40 uV
tran 0.1n 300n 0 0.25n
let out = v(outp) - v(outn)
wrdata step.dat out

* final values: clock and input stop after the clock's falling edge inside the judged slot,
* and the output is read 1 us after the hold edge; drift_uv is its change over the last 0.5 us
alterparam freeze=177n
reset
tran 0.1n 1160n 0 0.25n
let out = v(outp) - v(outn)
let hold_edge = 152e-9
print hold_edge
meas tran final_value find out at=1152n
meas tran half find out at=652n
let drift_uv = 1e6 * (final_value - half)
print drift_uv

alterparam freeze=277n
reset
tran 0.1n 1260n 0 0.25n
let out = v(outp) - v(outn)
let hold_edge = 252e-9
print hold_edge
meas tran final_value find out at=1252n
meas tran half find out at=752n
let drift_uv = 1e6 * (final_value - half)
print drift_uv
.endc
"}
