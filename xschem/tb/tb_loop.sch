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
T {clock phases: P2 on in hold, P1 on in sampling (hold=0)} -1260 -400 0 0 0.3 0.3 {}
C {vsource.sym} -1200 -280 0 0 {name=vp1 value=\{vdd*(1-hold)\}}
C {lab_pin.sym} -1200 -310 0 0 {name=l9 lab=p1}
C {lab_pin.sym} -1200 -250 0 0 {name=l10 lab=0}
C {vsource.sym} -1080 -280 0 0 {name=vp1b value=\{vdd*hold\}}
C {lab_pin.sym} -1080 -310 0 0 {name=l11 lab=p1b}
C {lab_pin.sym} -1080 -250 0 0 {name=l12 lab=0}
C {vsource.sym} -960 -280 0 0 {name=vp2 value=\{vdd*hold\}}
C {lab_pin.sym} -960 -310 0 0 {name=l13 lab=p2}
C {lab_pin.sym} -960 -250 0 0 {name=l14 lab=0}
C {vsource.sym} -840 -280 0 0 {name=vp2b value=\{vdd*(1-hold)\}}
C {lab_pin.sym} -840 -310 0 0 {name=l15 lab=p2b}
C {lab_pin.sym} -840 -250 0 0 {name=l16 lab=0}
T {op-amp, with drive and step sources in series with its inputs (zero unless a test sets drive or step)} -620 -640 0 0 0.3 0.3 {}
C {ota_fcgb.sym} -440 -560 0 0 {name=xota}
C {lab_pin.sym} -520 -560 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -520 -540 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -520 -520 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} -520 -500 0 0 {name=l20 lab=gatep}
C {lab_pin.sym} -520 -480 0 0 {name=l21 lab=gaten}
C {lab_pin.sym} -360 -560 0 1 {name=l22 lab=xp}
C {lab_pin.sym} -360 -540 0 1 {name=l23 lab=xn}
C {lab_pin.sym} -520 -460 0 0 {name=l24 lab=cmc}
C {lab_pin.sym} -360 -520 0 1 {name=l25 lab=vref}
C {vsource.sym} -560 -280 0 0 {name=vinp value="dc 0 ac \{drive/2\} pwl(0 0 5n 0 5.05n \{step/2\})"}
C {lab_pin.sym} -560 -310 0 0 {name=l26 lab=gatep}
C {lab_pin.sym} -560 -250 0 0 {name=l27 lab=inp}
C {vsource.sym} -280 -280 0 0 {name=vinn value="dc 0 ac \{drive/2\} 180 pwl(0 0 5n 0 5.05n \{-step/2\})"}
C {lab_pin.sym} -280 -310 0 0 {name=l28 lab=gaten}
C {lab_pin.sym} -280 -250 0 0 {name=l29 lab=inn}
T {probe: a series source from the ota side to the load side and a shunt current into the ota side} -60 -640 0 0 0.3 0.3 {}
C {vsource.sym} 0 -520 0 0 {name=vprp value="dc 0 ac 0"}
C {lab_pin.sym} 0 -550 0 0 {name=l30 lab=xp}
C {lab_pin.sym} 0 -490 0 0 {name=l31 lab=yp}
C {vsource.sym} 120 -520 0 0 {name=vprn value="dc 0 ac 0"}
C {lab_pin.sym} 120 -550 0 0 {name=l32 lab=xn}
C {lab_pin.sym} 120 -490 0 0 {name=l33 lab=yn}
C {isource.sym} 240 -520 0 0 {name=iprp value="dc 0 ac 0"}
C {lab_pin.sym} 240 -550 0 0 {name=l34 lab=0}
C {lab_pin.sym} 240 -490 0 0 {name=l35 lab=xp}
C {isource.sym} 360 -520 0 0 {name=iprn value="dc 0 ac 0"}
C {lab_pin.sym} 360 -550 0 0 {name=l36 lab=0}
C {lab_pin.sym} 360 -490 0 0 {name=l37 lab=xn}
T {flip-around: the bottom plate through S2 to the output, the top plate on the summing node} -60 -400 0 0 0.3 0.3 {}
C {mimarray_cs.sym} 40 -240 0 0 {name=xcs}
C {lab_pin.sym} 40 -280 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 40 -200 0 0 {name=l39 lab=bp}
C {lab_pin.sym} 140 -280 0 1 {name=l40 lab=inp}
C {lab_pin.sym} 140 -200 0 1 {name=l41 lab=bn}
C {lab_pin.sym} 90 -180 0 1 {name=l42 lab=vss}
C {tgate_s2.sym} 360 -260 0 0 {name=xs2p}
C {lab_pin.sym} 280 -260 0 0 {name=l43 lab=yp}
C {lab_pin.sym} 440 -260 0 1 {name=l44 lab=bp}
C {lab_pin.sym} 360 -320 0 0 {name=l45 lab=p2}
C {lab_pin.sym} 360 -200 0 0 {name=l46 lab=p2b}
C {lab_pin.sym} 320 -320 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l48 lab=vss}
C {tgate_s2.sym} 360 -80 0 0 {name=xs2n}
C {lab_pin.sym} 280 -80 0 0 {name=l49 lab=yn}
C {lab_pin.sym} 440 -80 0 1 {name=l50 lab=bn}
C {lab_pin.sym} 360 -140 0 0 {name=l51 lab=p2}
C {lab_pin.sym} 360 -20 0 0 {name=l52 lab=p2b}
C {lab_pin.sym} 320 -140 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 320 -20 0 0 {name=l54 lab=vss}
C {tgate_l.sym} 660 -260 0 0 {name=xs1p}
C {lab_pin.sym} 580 -260 0 0 {name=l55 lab=bp}
C {lab_pin.sym} 740 -260 0 1 {name=l56 lab=vcm}
C {lab_pin.sym} 660 -320 0 0 {name=l57 lab=p1}
C {lab_pin.sym} 660 -200 0 0 {name=l58 lab=p1b}
C {lab_pin.sym} 620 -320 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=l60 lab=vss}
C {tgate_l.sym} 660 -80 0 0 {name=xs1n}
C {lab_pin.sym} 580 -80 0 0 {name=l61 lab=bn}
C {lab_pin.sym} 740 -80 0 1 {name=l62 lab=vcm}
C {lab_pin.sym} 660 -140 0 0 {name=l63 lab=p1}
C {lab_pin.sym} 660 -20 0 0 {name=l64 lab=p1b}
C {lab_pin.sym} 620 -140 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 620 -20 0 0 {name=l66 lab=vss}
C {tgate_s1e.sym} 960 -260 0 0 {name=xs1ep}
C {lab_pin.sym} 880 -260 0 0 {name=l67 lab=inn}
C {lab_pin.sym} 1040 -260 0 1 {name=l68 lab=yp}
C {lab_pin.sym} 960 -320 0 0 {name=l69 lab=p1}
C {lab_pin.sym} 960 -200 0 0 {name=l70 lab=p1b}
C {lab_pin.sym} 920 -320 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l72 lab=vss}
C {tgate_s1e.sym} 960 -80 0 0 {name=xs1en}
C {lab_pin.sym} 880 -80 0 0 {name=l73 lab=inp}
C {lab_pin.sym} 1040 -80 0 1 {name=l74 lab=yn}
C {lab_pin.sym} 960 -140 0 0 {name=l75 lab=p1}
C {lab_pin.sym} 960 -20 0 0 {name=l76 lab=p1b}
C {lab_pin.sym} 920 -140 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 920 -20 0 0 {name=l78 lab=vss}
T {merge switch and the next stage} 1220 -400 0 0 0.3 0.3 {}
C {tgate_sm.sym} 1300 -260 0 0 {name=xsmp}
C {lab_pin.sym} 1220 -260 0 0 {name=l79 lab=yp}
C {lab_pin.sym} 1380 -260 0 1 {name=l80 lab=outp}
C {lab_pin.sym} 1300 -320 0 0 {name=l81 lab=p2}
C {lab_pin.sym} 1300 -200 0 0 {name=l82 lab=p2b}
C {lab_pin.sym} 1260 -320 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1260 -200 0 0 {name=l84 lab=vss}
C {tgate_sm.sym} 1300 -80 0 0 {name=xsmn}
C {lab_pin.sym} 1220 -80 0 0 {name=l85 lab=yn}
C {lab_pin.sym} 1380 -80 0 1 {name=l86 lab=outn}
C {lab_pin.sym} 1300 -140 0 0 {name=l87 lab=p2}
C {lab_pin.sym} 1300 -20 0 0 {name=l88 lab=p2b}
C {lab_pin.sym} 1260 -140 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1260 -20 0 0 {name=l90 lab=vss}
C {capa.sym} 1500 -260 0 0 {name=clp value=\{cload\}}
C {lab_pin.sym} 1500 -290 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 1500 -230 0 0 {name=l92 lab=0}
C {capa.sym} 1620 -260 0 0 {name=cln value=\{cload\}}
C {lab_pin.sym} 1620 -290 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 1620 -230 0 0 {name=l94 lab=0}
T {common-mode feedback} -1260 -120 0 0 0.3 0.3 {}
C {cmfb_sc.sym} -1100 -20 0 0 {name=xcmfb}
C {lab_pin.sym} -1180 -20 0 0 {name=l95 lab=yp}
C {lab_pin.sym} -1180 0 0 0 {name=l96 lab=yn}
C {lab_pin.sym} -1020 -20 0 1 {name=l97 lab=cmc}
C {lab_pin.sym} -1180 20 0 0 {name=l98 lab=vcm}
C {lab_pin.sym} -1180 40 0 0 {name=l99 lab=vref}
C {lab_pin.sym} -1180 60 0 0 {name=l100 lab=p1}
C {lab_pin.sym} -1180 80 0 0 {name=l101 lab=p1b}
C {lab_pin.sym} -1180 100 0 0 {name=l102 lab=p2}
C {lab_pin.sym} -1180 120 0 0 {name=l103 lab=p2b}
C {lab_pin.sym} -1180 140 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} -1180 160 0 0 {name=l105 lab=vss}
T {dc paths the switched loop provides in hold, open at 1 kHz and above} -620 -120 0 0 0.3 0.3 {}
T {they open with P2, since S1e closes the loop in sampling and an inductor across S1e moved pm_sample by up to 0.4 deg} -620 -90 0 0 0.3 0.3 {}
C {ind.sym} -560 20 0 0 {name=lfbp value=1G}
C {lab_pin.sym} -560 -10 0 0 {name=l106 lab=bp}
C {lab_pin.sym} -560 50 0 0 {name=l107 lab=dcp}
C {ind.sym} -440 20 0 0 {name=lfbn value=1G}
C {lab_pin.sym} -440 -10 0 0 {name=l108 lab=bn}
C {lab_pin.sym} -440 50 0 0 {name=l109 lab=dcn}
C {switch_ngspice.sym} -560 140 0 0 {name=sdcp model=dcpath device_model=".model dcpath sw vt=0 vh=0 ron=1 roff=1e15"}
C {lab_pin.sym} -600 140 0 0 {name=l110 lab=p2}
C {lab_pin.sym} -560 110 0 0 {name=l111 lab=dcp}
C {lab_pin.sym} -560 170 0 0 {name=l112 lab=inn}
C {lab_pin.sym} -600 160 0 0 {name=l113 lab=p2b}
C {switch_ngspice.sym} -440 140 0 0 {name=sdcn model=dcpath}
C {lab_pin.sym} -480 140 0 0 {name=l114 lab=p2}
C {lab_pin.sym} -440 110 0 0 {name=l115 lab=dcn}
C {lab_pin.sym} -440 170 0 0 {name=l116 lab=inp}
C {lab_pin.sym} -480 160 0 0 {name=l117 lab=p2b}
C {bsource.sym} -200 20 0 0 {name=bcm VAR=v FUNC="v(vref) + 0.5 * (v(yp) + v(yn)) - v(vcm)"}
C {lab_pin.sym} -200 -10 0 0 {name=l118 lab=cmset}
C {lab_pin.sym} -200 50 0 0 {name=l119 lab=0}
C {ind.sym} -80 20 0 0 {name=lcm value=1G}
C {lab_pin.sym} -80 -10 0 0 {name=l120 lab=cmset}
C {lab_pin.sym} -80 50 0 0 {name=l121 lab=cmc}
C {code_shown.sym} -1260 280 0 0 {name=params only_toplevel=false value="* defaults for runs by hand; the corner's later .param vdd wins
.param vdd=3.3
.param hold=1 cload=1p drive=0 step=0
"}
C {code_shown.sym} -620 280 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
op

* differential: voltage, then current injection
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
ac dec 20 1k 10G
let vx = 0.5 * (v(xp) - v(xn))
let ix = 0.5 * (i(vprp) - i(vprn))
let beta = (v(inn) - v(inp)) / (v(yp) - v(yn))
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 20 1k 10G
let vx = 0.5 * (v(xp) - v(xn))
let ix = 0.5 * (i(vprp) - i(vprn))

* common mode: voltage, then current injection
alter iprp acmag=0
alter iprn acmag=0
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=0
ac dec 20 1k 10G
let vx = 0.5 * (v(xp) + v(xn))
let ix = 0.5 * (i(vprp) + i(vprn))
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=0
ac dec 20 1k 10G
let vx = 0.5 * (v(xp) + v(xn))
let ix = 0.5 * (i(vprp) + i(vprn))

* Tian's loop gain from each pair of runs
let tdm = -1 / (1 - 1 / (2 * (ac1.ix * ac2.vx - ac1.vx * ac2.ix) + ac1.vx + ac2.ix))
let tcm = -1 / (1 - 1 / (2 * (ac3.ix * ac4.vx - ac3.vx * ac4.ix) + ac3.vx + ac4.ix))
let tdm_db = db(tdm)
let tdm_deg = 180 / pi * cph(tdm)
let tcm_db = db(tcm)
let tcm_deg = 180 / pi * cph(tcm)
let beta_mag = mag(ac1.beta)

* op-amp gain is the loop gain at 1 kHz over the capacitive feedback factor
meas ac loop_1k_db find tdm_db at=1k
meas ac beta_1k find beta_mag at=1k
let dc_gain_db = loop_1k_db - db(beta_1k)
meas ac ugf when tdm_db=0
meas ac phase_ugf find tdm_deg at=ugf
let pm_deg = 180 + phase_ugf
meas ac ugf_cm when tcm_db=0
meas ac phase_ugf_cm find tcm_deg at=ugf_cm
let pm_cm_deg = 180 + phase_ugf_cm
let ugf_mhz = ugf / 1e6
let ugf_cm_mhz = ugf_cm / 1e6
print dc_gain_db
print pm_deg
print pm_cm_deg
print ugf_mhz
print ugf_cm_mhz
print beta_1k
.endc
"}
