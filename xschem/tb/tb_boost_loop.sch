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
T {op-amp with its booster loops broken out; drive and step sources in series with its inputs as in tb_loop} 1860 -640 0 0 0.3 0.3 {}
C {tb/ota_fcgb_open.sym} 2000 -560 0 0 {name=xota}
C {lab_pin.sym} 1920 -560 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1920 -540 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1920 -520 0 0 {name=l203 lab=ibias}
C {lab_pin.sym} 1920 -500 0 0 {name=l204 lab=gatep}
C {lab_pin.sym} 1920 -480 0 0 {name=l205 lab=gaten}
C {lab_pin.sym} 2080 -560 0 1 {name=l206 lab=xp}
C {lab_pin.sym} 2080 -540 0 1 {name=l207 lab=xn}
C {lab_pin.sym} 1920 -460 0 0 {name=l208 lab=cmc}
C {lab_pin.sym} 2080 -520 0 1 {name=l209 lab=vref}
C {lab_pin.sym} 2080 -500 0 1 {name=l210 lab=bn_outp}
C {lab_pin.sym} 2080 -480 0 1 {name=l211 lab=bn_outn}
C {lab_pin.sym} 1920 -440 0 0 {name=l212 lab=gcnp}
C {lab_pin.sym} 1920 -420 0 0 {name=l213 lab=gcnn}
C {lab_pin.sym} 1920 -400 0 0 {name=l214 lab=bn_sensep}
C {lab_pin.sym} 1920 -380 0 0 {name=l215 lab=bn_sensen}
C {lab_pin.sym} 2080 -460 0 1 {name=l216 lab=bp_outp}
C {lab_pin.sym} 2080 -440 0 1 {name=l217 lab=bp_outn}
C {lab_pin.sym} 1920 -360 0 0 {name=l218 lab=gcpp}
C {lab_pin.sym} 1920 -340 0 0 {name=l219 lab=gcpn}
C {lab_pin.sym} 1920 -320 0 0 {name=l220 lab=bp_sensep}
C {lab_pin.sym} 1920 -300 0 0 {name=l221 lab=bp_sensen}
C {lab_pin.sym} 2080 -420 0 1 {name=l254 lab=bn_drain9a}
C {lab_pin.sym} 2080 -400 0 1 {name=l255 lab=bn_drain9b}
C {lab_pin.sym} 2080 -380 0 1 {name=l256 lab=bn_drain10a}
C {lab_pin.sym} 2080 -360 0 1 {name=l257 lab=bn_drain10b}
C {lab_pin.sym} 2080 -340 0 1 {name=l258 lab=bn_drain14a}
C {lab_pin.sym} 2080 -320 0 1 {name=l259 lab=bn_drain14b}
C {lab_pin.sym} 2080 -300 0 1 {name=l260 lab=bn_drain15a}
C {lab_pin.sym} 2080 -280 0 1 {name=l261 lab=bn_drain15b}
C {lab_pin.sym} 2080 -260 0 1 {name=l262 lab=bp_drain9a}
C {lab_pin.sym} 2080 -240 0 1 {name=l263 lab=bp_drain9b}
C {lab_pin.sym} 2080 -220 0 1 {name=l264 lab=bp_drain10a}
C {lab_pin.sym} 2080 -200 0 1 {name=l265 lab=bp_drain10b}
C {lab_pin.sym} 2080 -180 0 1 {name=l266 lab=bp_drain14a}
C {lab_pin.sym} 2080 -160 0 1 {name=l267 lab=bp_drain14b}
C {lab_pin.sym} 2080 -140 0 1 {name=l268 lab=bp_drain15a}
C {lab_pin.sym} 2080 -120 0 1 {name=l269 lab=bp_drain15b}
T {booster breaks, each probed as the outputs are; every source is zero unless the control block excites it} 2300 -640 0 0 0.3 0.3 {}
C {vsource.sym} 2400 -520 0 0 {name=vbnp value="dc 0 ac 0"}
C {lab_pin.sym} 2400 -550 0 1 {name=l222 lab=bn_outp}
C {lab_pin.sym} 2400 -490 0 1 {name=l223 lab=gcnp}
C {vsource.sym} 2520 -520 0 0 {name=vbnn value="dc 0 ac 0"}
C {lab_pin.sym} 2520 -550 0 1 {name=l224 lab=bn_outn}
C {lab_pin.sym} 2520 -490 0 1 {name=l225 lab=gcnn}
C {isource.sym} 2640 -520 0 0 {name=ibnp value="dc 0 ac 0"}
C {lab_pin.sym} 2640 -550 0 1 {name=l226 lab=0}
C {lab_pin.sym} 2640 -490 0 1 {name=l227 lab=bn_outp}
C {isource.sym} 2760 -520 0 0 {name=ibnn value="dc 0 ac 0"}
C {lab_pin.sym} 2760 -550 0 1 {name=l228 lab=0}
C {lab_pin.sym} 2760 -490 0 1 {name=l229 lab=bn_outn}
C {vsource.sym} 2400 -380 0 0 {name=vbncmp value="dc 0 ac 0"}
C {lab_pin.sym} 2400 -410 0 1 {name=l230 lab=bn_outp}
C {lab_pin.sym} 2400 -350 0 1 {name=l231 lab=bn_sensep}
C {vsource.sym} 2520 -380 0 0 {name=vbncmn value="dc 0 ac 0"}
C {lab_pin.sym} 2520 -410 0 1 {name=l232 lab=bn_outn}
C {lab_pin.sym} 2520 -350 0 1 {name=l233 lab=bn_sensen}
C {isource.sym} 2640 -380 0 0 {name=ibncmp value="dc 0 ac 0"}
C {lab_pin.sym} 2640 -410 0 1 {name=l234 lab=0}
C {lab_pin.sym} 2640 -350 0 1 {name=l235 lab=bn_outp}
C {isource.sym} 2760 -380 0 0 {name=ibncmn value="dc 0 ac 0"}
C {lab_pin.sym} 2760 -410 0 1 {name=l236 lab=0}
C {lab_pin.sym} 2760 -350 0 1 {name=l237 lab=bn_outn}
C {vsource.sym} 2400 -240 0 0 {name=vbpp value="dc 0 ac 0"}
C {lab_pin.sym} 2400 -270 0 1 {name=l238 lab=bp_outp}
C {lab_pin.sym} 2400 -210 0 1 {name=l239 lab=gcpp}
C {vsource.sym} 2520 -240 0 0 {name=vbpn value="dc 0 ac 0"}
C {lab_pin.sym} 2520 -270 0 1 {name=l240 lab=bp_outn}
C {lab_pin.sym} 2520 -210 0 1 {name=l241 lab=gcpn}
C {isource.sym} 2640 -240 0 0 {name=ibpp value="dc 0 ac 0"}
C {lab_pin.sym} 2640 -270 0 1 {name=l242 lab=0}
C {lab_pin.sym} 2640 -210 0 1 {name=l243 lab=bp_outp}
C {isource.sym} 2760 -240 0 0 {name=ibpn value="dc 0 ac 0"}
C {lab_pin.sym} 2760 -270 0 1 {name=l244 lab=0}
C {lab_pin.sym} 2760 -210 0 1 {name=l245 lab=bp_outn}
C {vsource.sym} 2400 -100 0 0 {name=vbpcmp value="dc 0 ac 0"}
C {lab_pin.sym} 2400 -130 0 1 {name=l246 lab=bp_outp}
C {lab_pin.sym} 2400 -70 0 1 {name=l247 lab=bp_sensep}
C {vsource.sym} 2520 -100 0 0 {name=vbpcmn value="dc 0 ac 0"}
C {lab_pin.sym} 2520 -130 0 1 {name=l248 lab=bp_outn}
C {lab_pin.sym} 2520 -70 0 1 {name=l249 lab=bp_sensen}
C {isource.sym} 2640 -100 0 0 {name=ibpcmp value="dc 0 ac 0"}
C {lab_pin.sym} 2640 -130 0 1 {name=l250 lab=0}
C {lab_pin.sym} 2640 -70 0 1 {name=l251 lab=bp_outp}
C {isource.sym} 2760 -100 0 0 {name=ibpcmn value="dc 0 ac 0"}
C {lab_pin.sym} 2760 -130 0 1 {name=l252 lab=0}
C {lab_pin.sym} 2760 -70 0 1 {name=l253 lab=bp_outn}
T {sense-pair drains: each half read through its own zero-volt source, top terminal the side its current enters} 2900 -640 0 0 0.3 0.3 {}
C {vsource.sym} 2960 -520 0 0 {name=vbn_drain9a value=0}
C {lab_pin.sym} 2960 -550 0 1 {name=l270 lab=bn_outp}
C {lab_pin.sym} 2960 -490 0 1 {name=l271 lab=bn_drain9a}
C {vsource.sym} 3080 -520 0 0 {name=vbn_drain9b value=0}
C {lab_pin.sym} 3080 -550 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 3080 -490 0 1 {name=l273 lab=bn_drain9b}
C {vsource.sym} 3200 -520 0 0 {name=vbn_drain10a value=0}
C {lab_pin.sym} 3200 -550 0 1 {name=l274 lab=bn_outn}
C {lab_pin.sym} 3200 -490 0 1 {name=l275 lab=bn_drain10a}
C {vsource.sym} 3320 -520 0 0 {name=vbn_drain10b value=0}
C {lab_pin.sym} 3320 -550 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 3320 -490 0 1 {name=l277 lab=bn_drain10b}
C {vsource.sym} 3440 -520 0 0 {name=vbn_drain14a value=0}
C {lab_pin.sym} 3440 -550 0 1 {name=l278 lab=bn_outn}
C {lab_pin.sym} 3440 -490 0 1 {name=l279 lab=bn_drain14a}
C {vsource.sym} 3560 -520 0 0 {name=vbn_drain14b value=0}
C {lab_pin.sym} 3560 -550 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 3560 -490 0 1 {name=l281 lab=bn_drain14b}
C {vsource.sym} 3680 -520 0 0 {name=vbn_drain15a value=0}
C {lab_pin.sym} 3680 -550 0 1 {name=l282 lab=bn_outp}
C {lab_pin.sym} 3680 -490 0 1 {name=l283 lab=bn_drain15a}
C {vsource.sym} 3800 -520 0 0 {name=vbn_drain15b value=0}
C {lab_pin.sym} 3800 -550 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 3800 -490 0 1 {name=l285 lab=bn_drain15b}
C {vsource.sym} 2960 -240 0 0 {name=vbp_drain9a value=0}
C {lab_pin.sym} 2960 -270 0 1 {name=l286 lab=bp_drain9a}
C {lab_pin.sym} 2960 -210 0 1 {name=l287 lab=bp_outp}
C {vsource.sym} 3080 -240 0 0 {name=vbp_drain9b value=0}
C {lab_pin.sym} 3080 -270 0 1 {name=l288 lab=bp_drain9b}
C {lab_pin.sym} 3080 -210 0 1 {name=l289 lab=vss}
C {vsource.sym} 3200 -240 0 0 {name=vbp_drain10a value=0}
C {lab_pin.sym} 3200 -270 0 1 {name=l290 lab=bp_drain10a}
C {lab_pin.sym} 3200 -210 0 1 {name=l291 lab=bp_outn}
C {vsource.sym} 3320 -240 0 0 {name=vbp_drain10b value=0}
C {lab_pin.sym} 3320 -270 0 1 {name=l292 lab=bp_drain10b}
C {lab_pin.sym} 3320 -210 0 1 {name=l293 lab=vss}
C {vsource.sym} 3440 -240 0 0 {name=vbp_drain14a value=0}
C {lab_pin.sym} 3440 -270 0 1 {name=l294 lab=bp_drain14a}
C {lab_pin.sym} 3440 -210 0 1 {name=l295 lab=bp_outn}
C {vsource.sym} 3560 -240 0 0 {name=vbp_drain14b value=0}
C {lab_pin.sym} 3560 -270 0 1 {name=l296 lab=bp_drain14b}
C {lab_pin.sym} 3560 -210 0 1 {name=l297 lab=vss}
C {vsource.sym} 3680 -240 0 0 {name=vbp_drain15a value=0}
C {lab_pin.sym} 3680 -270 0 1 {name=l298 lab=bp_drain15a}
C {lab_pin.sym} 3680 -210 0 1 {name=l299 lab=bp_outp}
C {vsource.sym} 3800 -240 0 0 {name=vbp_drain15b value=0}
C {lab_pin.sym} 3800 -270 0 1 {name=l300 lab=bp_drain15b}
C {lab_pin.sym} 3800 -210 0 1 {name=l301 lab=vss}
C {code_shown.sym} -620 280 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
op

* smallest share of a common-mode sense pair's tail current in either half, nominally 0.5, from the sources
* on the drain ports, which an extracted netlist keeps where it renames the devices
let boost_n_sense_share = 0.5
foreach pair 9 10 14 15
  let sense = i(vbn_drain\{$pair\}a)
  let reference = i(vbn_drain\{$pair\}b)
  let share = sense / (sense + reference)
  if share < boost_n_sense_share
    let boost_n_sense_share = share
  end
  if 1 - share < boost_n_sense_share
    let boost_n_sense_share = 1 - share
  end
end
let boost_p_sense_share = 0.5
foreach pair 9 10 14 15
  let sense = i(vbp_drain\{$pair\}a)
  let reference = i(vbp_drain\{$pair\}b)
  let share = sense / (sense + reference)
  if share < boost_p_sense_share
    let boost_p_sense_share = share
  end
  if 1 - share < boost_p_sense_share
    let boost_p_sense_share = 1 - share
  end
end
print boost_n_sense_share boost_p_sense_share

* main outputs, differential: voltage, then current injection
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
ac dec 20 1k 10G
let vx = 0.5 * (v(xp) - v(xn))
let ix = 0.5 * (i(vprp) - i(vprn))
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 20 1k 10G
let vx = 0.5 * (v(xp) - v(xn))
let ix = 0.5 * (i(vprp) - i(vprn))
alter iprp acmag=0
alter iprn acmag=0

* boost_n, differential, at its outputs
alter vbnp acmag=1
alter vbnn acmag=1
alter vbnn acphase=180
ac dec 20 1k 10G
let vx = 0.5 * (v(bn_outp) - v(bn_outn))
let ix = 0.5 * (i(vbnp) - i(vbnn))
alter vbnp acmag=0
alter vbnn acmag=0
alter ibnp acmag=1
alter ibnn acmag=1
alter ibnn acphase=180
ac dec 20 1k 10G
let vx = 0.5 * (v(bn_outp) - v(bn_outn))
let ix = 0.5 * (i(vbnp) - i(vbnn))
alter ibnp acmag=0
alter ibnn acmag=0

* boost_n, common mode, at its sense gates
alter vbncmp acmag=1
alter vbncmn acmag=1
ac dec 20 1k 10G
let vx = 0.5 * (v(bn_outp) + v(bn_outn))
let ix = 0.5 * (i(vbncmp) + i(vbncmn))
alter vbncmp acmag=0
alter vbncmn acmag=0
alter ibncmp acmag=1
alter ibncmn acmag=1
ac dec 20 1k 10G
let vx = 0.5 * (v(bn_outp) + v(bn_outn))
let ix = 0.5 * (i(vbncmp) + i(vbncmn))
alter ibncmp acmag=0
alter ibncmn acmag=0

* boost_p, differential, at its outputs
alter vbpp acmag=1
alter vbpn acmag=1
alter vbpn acphase=180
ac dec 20 1k 10G
let vx = 0.5 * (v(bp_outp) - v(bp_outn))
let ix = 0.5 * (i(vbpp) - i(vbpn))
alter vbpp acmag=0
alter vbpn acmag=0
alter ibpp acmag=1
alter ibpn acmag=1
alter ibpn acphase=180
ac dec 20 1k 10G
let vx = 0.5 * (v(bp_outp) - v(bp_outn))
let ix = 0.5 * (i(vbpp) - i(vbpn))
alter ibpp acmag=0
alter ibpn acmag=0

* boost_p, common mode, at its sense gates
alter vbpcmp acmag=1
alter vbpcmn acmag=1
ac dec 20 1k 10G
let vx = 0.5 * (v(bp_outp) + v(bp_outn))
let ix = 0.5 * (i(vbpcmp) + i(vbpcmn))
alter vbpcmp acmag=0
alter vbpcmn acmag=0
alter ibpcmp acmag=1
alter ibpcmn acmag=1
ac dec 20 1k 10G
let vx = 0.5 * (v(bp_outp) + v(bp_outn))
let ix = 0.5 * (i(vbpcmp) + i(vbpcmn))

* Tian's loop gain from each pair of runs
let main = -1 / (1 - 1 / (2 * (ac1.ix * ac2.vx - ac1.vx * ac2.ix) + ac1.vx + ac2.ix))
let boost_n = -1 / (1 - 1 / (2 * (ac3.ix * ac4.vx - ac3.vx * ac4.ix) + ac3.vx + ac4.ix))
let boost_n_cm = -1 / (1 - 1 / (2 * (ac5.ix * ac6.vx - ac5.vx * ac6.ix) + ac5.vx + ac6.ix))
let boost_p = -1 / (1 - 1 / (2 * (ac7.ix * ac8.vx - ac7.vx * ac8.ix) + ac7.vx + ac8.ix))
let boost_p_cm = -1 / (1 - 1 / (2 * (ac9.ix * ac10.vx - ac9.vx * ac10.ix) + ac9.vx + ac10.ix))
let main_db = db(main)
let main_deg = 180 / pi * cph(main)
let boost_n_db = db(boost_n)
let boost_n_deg = 180 / pi * cph(boost_n)
let boost_n_cm_db = db(boost_n_cm)
let boost_n_cm_deg = 180 / pi * cph(boost_n_cm)
let boost_p_db = db(boost_p)
let boost_p_deg = 180 / pi * cph(boost_p)
let boost_p_cm_db = db(boost_p_cm)
let boost_p_cm_deg = 180 / pi * cph(boost_p_cm)

* main loop: its unity-gain frequency is the closed-loop bandwidth, and its phase reaches -135 deg at the non-dominant pole
meas ac main_ugf when main_db=0
meas ac main_phase find main_deg at=main_ugf
meas ac main_pole when main_deg=-135
let main_pm_deg = 180 + main_phase
let main_ugf_mhz = main_ugf / 1e6
let main_pole_mhz = main_pole / 1e6

meas ac boost_n_gain_db find boost_n_db at=1k
meas ac boost_n_ugf when boost_n_db=0
meas ac boost_n_phase find boost_n_deg at=boost_n_ugf
let boost_n_pm_deg = 180 + boost_n_phase
let boost_n_ugf_mhz = boost_n_ugf / 1e6
let boost_n_over_bandwidth = boost_n_ugf / main_ugf
let boost_n_over_pole = boost_n_ugf / main_pole
meas ac boost_n_cm_gain_db find boost_n_cm_db at=1k
meas ac boost_n_ugf_cm when boost_n_cm_db=0
meas ac boost_n_phase_cm find boost_n_cm_deg at=boost_n_ugf_cm
let boost_n_pm_cm_deg = 180 + boost_n_phase_cm
let boost_n_ugf_cm_mhz = boost_n_ugf_cm / 1e6

meas ac boost_p_gain_db find boost_p_db at=1k
meas ac boost_p_ugf when boost_p_db=0
meas ac boost_p_phase find boost_p_deg at=boost_p_ugf
let boost_p_pm_deg = 180 + boost_p_phase
let boost_p_ugf_mhz = boost_p_ugf / 1e6
let boost_p_over_bandwidth = boost_p_ugf / main_ugf
let boost_p_over_pole = boost_p_ugf / main_pole
meas ac boost_p_cm_gain_db find boost_p_cm_db at=1k
meas ac boost_p_ugf_cm when boost_p_cm_db=0
meas ac boost_p_phase_cm find boost_p_cm_deg at=boost_p_ugf_cm
let boost_p_pm_cm_deg = 180 + boost_p_phase_cm
let boost_p_ugf_cm_mhz = boost_p_ugf_cm / 1e6

print main_pm_deg main_ugf_mhz main_pole_mhz
print boost_n_pm_deg boost_n_ugf_mhz boost_n_over_bandwidth boost_n_over_pole
print boost_n_pm_cm_deg boost_n_ugf_cm_mhz
print boost_p_pm_deg boost_p_ugf_mhz boost_p_over_bandwidth boost_p_over_pole
print boost_p_pm_cm_deg boost_p_ugf_cm_mhz
.endc
"}
