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
T {phases: P2 on in hold, P1 on in sampling (hold=0); g1 and g2 drive S1, S1e, S2 and SM, p1 and p2 the cmfb and the dc paths} -1260 -400 0 0 0.3 0.3 {}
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
T {op-amp, with the noise input source in series with its positive input} -620 -640 0 0 0.3 0.3 {}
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
C {vsource.sym} -560 -280 0 0 {name=vinp value="dc 0 ac 1"}
C {lab_pin.sym} -560 -310 0 0 {name=l26 lab=gatep}
C {lab_pin.sym} -560 -250 0 0 {name=l27 lab=inp}
C {vsource.sym} -280 -280 0 0 {name=vinn value=0}
C {lab_pin.sym} -280 -310 0 0 {name=l28 lab=gaten}
C {lab_pin.sym} -280 -250 0 0 {name=l29 lab=inn}
T {zero-volt links from the op-amp outputs} -60 -640 0 0 0.3 0.3 {}
C {vsource.sym} 0 -520 0 0 {name=vprp value="dc 0 ac 0"}
C {lab_pin.sym} 0 -550 0 0 {name=l30 lab=xp}
C {lab_pin.sym} 0 -490 0 0 {name=l31 lab=yp}
C {vsource.sym} 120 -520 0 0 {name=vprn value="dc 0 ac 0"}
C {lab_pin.sym} 120 -550 0 0 {name=l32 lab=xn}
C {lab_pin.sym} 120 -490 0 0 {name=l33 lab=yn}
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
C {lab_pin.sym} 360 -320 0 0 {name=l45 lab=g2}
C {lab_pin.sym} 360 -200 0 0 {name=l46 lab=g2b}
C {lab_pin.sym} 320 -320 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l48 lab=vss}
C {tgate_s2.sym} 360 -80 0 0 {name=xs2n}
C {lab_pin.sym} 280 -80 0 0 {name=l49 lab=yn}
C {lab_pin.sym} 440 -80 0 1 {name=l50 lab=bn}
C {lab_pin.sym} 360 -140 0 0 {name=l51 lab=g2}
C {lab_pin.sym} 360 -20 0 0 {name=l52 lab=g2b}
C {lab_pin.sym} 320 -140 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 320 -20 0 0 {name=l54 lab=vss}
C {tgate_l.sym} 660 -260 0 0 {name=xs1p}
C {lab_pin.sym} 580 -260 0 0 {name=l55 lab=bp}
C {lab_pin.sym} 740 -260 0 1 {name=l56 lab=srcp}
C {lab_pin.sym} 660 -320 0 0 {name=l57 lab=g1}
C {lab_pin.sym} 660 -200 0 0 {name=l58 lab=g1b}
C {lab_pin.sym} 620 -320 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=l60 lab=vss}
C {tgate_l.sym} 660 -80 0 0 {name=xs1n}
C {lab_pin.sym} 580 -80 0 0 {name=l61 lab=bn}
C {lab_pin.sym} 740 -80 0 1 {name=l62 lab=srcn}
C {lab_pin.sym} 660 -140 0 0 {name=l63 lab=g1}
C {lab_pin.sym} 660 -20 0 0 {name=l64 lab=g1b}
C {lab_pin.sym} 620 -140 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 620 -20 0 0 {name=l66 lab=vss}
C {tgate_s1e.sym} 960 -260 0 0 {name=xs1ep}
C {lab_pin.sym} 880 -260 0 0 {name=l67 lab=inn}
C {lab_pin.sym} 1040 -260 0 1 {name=l68 lab=yp}
C {lab_pin.sym} 960 -320 0 0 {name=l69 lab=g1}
C {lab_pin.sym} 960 -200 0 0 {name=l70 lab=g1b}
C {lab_pin.sym} 920 -320 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l72 lab=vss}
C {tgate_s1e.sym} 960 -80 0 0 {name=xs1en}
C {lab_pin.sym} 880 -80 0 0 {name=l73 lab=inp}
C {lab_pin.sym} 1040 -80 0 1 {name=l74 lab=yn}
C {lab_pin.sym} 960 -140 0 0 {name=l75 lab=g1}
C {lab_pin.sym} 960 -20 0 0 {name=l76 lab=g1b}
C {lab_pin.sym} 920 -140 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 920 -20 0 0 {name=l78 lab=vss}
T {merge switch and the next stage} 1220 -400 0 0 0.3 0.3 {}
C {tgate_sm.sym} 1300 -260 0 0 {name=xsmp}
C {lab_pin.sym} 1220 -260 0 0 {name=l79 lab=yp}
C {lab_pin.sym} 1380 -260 0 1 {name=l80 lab=outp}
C {lab_pin.sym} 1300 -320 0 0 {name=l81 lab=g2}
C {lab_pin.sym} 1300 -200 0 0 {name=l82 lab=g2b}
C {lab_pin.sym} 1260 -320 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1260 -200 0 0 {name=l84 lab=vss}
C {tgate_sm.sym} 1300 -80 0 0 {name=xsmn}
C {lab_pin.sym} 1220 -80 0 0 {name=l85 lab=yn}
C {lab_pin.sym} 1380 -80 0 1 {name=l86 lab=outn}
C {lab_pin.sym} 1300 -140 0 0 {name=l87 lab=g2}
C {lab_pin.sym} 1300 -20 0 0 {name=l88 lab=g2b}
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
C {vsource.sym} -720 -280 0 0 {name=vg1 value=\{vdd*(1-hold)\}}
C {lab_pin.sym} -720 -310 0 0 {name=l122 lab=g1}
C {lab_pin.sym} -720 -250 0 0 {name=l123 lab=0}
C {vsource.sym} -1200 -160 0 0 {name=vg1b value=\{vdd*hold\}}
C {lab_pin.sym} -1200 -190 0 0 {name=l124 lab=g1b}
C {lab_pin.sym} -1200 -130 0 0 {name=l125 lab=0}
C {vsource.sym} -1080 -160 0 0 {name=vg2 value=\{vdd*hold\}}
C {lab_pin.sym} -1080 -190 0 0 {name=l126 lab=g2}
C {lab_pin.sym} -1080 -130 0 0 {name=l127 lab=0}
C {vsource.sym} -960 -160 0 0 {name=vg2b value=\{vdd*(1-hold)\}}
C {lab_pin.sym} -960 -190 0 0 {name=l128 lab=g2b}
C {lab_pin.sym} -960 -130 0 0 {name=l129 lab=0}
T {source resistance of the tone benches, 50 Ohm per side} 580 20 0 0 0.3 0.3 {}
C {res.sym} 660 120 0 0 {name=rsourcep value=50 m=1}
C {lab_pin.sym} 660 90 0 0 {name=l130 lab=srcp}
C {lab_pin.sym} 660 150 0 0 {name=l131 lab=vcm}
C {res.sym} 780 120 0 0 {name=rsourcen value=50 m=1}
C {lab_pin.sym} 780 90 0 0 {name=l132 lab=srcn}
C {lab_pin.sym} 780 150 0 0 {name=l133 lab=vcm}
T {stand-ins for the closed switches: 1 TOhm until the control block sets their on-resistance} 580 220 0 0 0.3 0.3 {}
C {res.sym} 640 320 0 0 {name=rs1p value=1T m=1}
C {lab_pin.sym} 640 290 0 0 {name=l134 lab=bp}
C {lab_pin.sym} 640 350 0 0 {name=l135 lab=srcp}
C {res.sym} 760 320 0 0 {name=rs1n value=1T m=1}
C {lab_pin.sym} 760 290 0 0 {name=l136 lab=bn}
C {lab_pin.sym} 760 350 0 0 {name=l137 lab=srcn}
C {res.sym} 880 320 0 0 {name=rs1ep value=1T m=1}
C {lab_pin.sym} 880 290 0 0 {name=l138 lab=inn}
C {lab_pin.sym} 880 350 0 0 {name=l139 lab=yp}
C {res.sym} 1000 320 0 0 {name=rs1en value=1T m=1}
C {lab_pin.sym} 1000 290 0 0 {name=l140 lab=inp}
C {lab_pin.sym} 1000 350 0 0 {name=l141 lab=yn}
C {res.sym} 1120 320 0 0 {name=rs2p value=1T m=1}
C {lab_pin.sym} 1120 290 0 0 {name=l142 lab=yp}
C {lab_pin.sym} 1120 350 0 0 {name=l143 lab=bp}
C {res.sym} 1240 320 0 0 {name=rs2n value=1T m=1}
C {lab_pin.sym} 1240 290 0 0 {name=l144 lab=yn}
C {lab_pin.sym} 1240 350 0 0 {name=l145 lab=bn}
C {res.sym} 1360 320 0 0 {name=rsmp value=1T m=1}
C {lab_pin.sym} 1360 290 0 0 {name=l146 lab=yp}
C {lab_pin.sym} 1360 350 0 0 {name=l147 lab=outp}
C {res.sym} 1480 320 0 0 {name=rsmn value=1T m=1}
C {lab_pin.sym} 1480 290 0 0 {name=l148 lab=yn}
C {lab_pin.sym} 1480 350 0 0 {name=l149 lab=outn}
T {the charge sampled on Cs as the hold output it becomes: bottom plates less top plates over beta, v(kbeta) = 1/beta} 580 420 0 0 0.3 0.3 {}
C {bsource.sym} 660 540 0 0 {name=bsampled VAR=v FUNC="v(bp) - v(bn) - (v(inn) - v(inp)) * v(kbeta)"}
C {lab_pin.sym} 660 510 0 0 {name=l150 lab=sampled}
C {lab_pin.sym} 660 570 0 0 {name=l151 lab=0}
C {vsource.sym} 800 540 0 0 {name=vkbeta value=1}
C {lab_pin.sym} 800 510 0 0 {name=l152 lab=kbeta}
C {lab_pin.sym} 800 570 0 0 {name=l153 lab=0}
C {code_shown.sym} -1260 280 0 0 {name=params only_toplevel=false value="* defaults for runs by hand; the corner's later .param vdd wins
.param vdd=3.3
.param hold=1 cload=1p
"}
C {code_shown.sym} -620 280 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
op
setplot const
let supply = op1.v(vdd)

* hold: beta at 1 MHz, where the dc paths are open, driven in series with the op-amp outputs
alter vinp acmag=0
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
ac lin 1 1meg 1meg
let feedback = mag((v(inn) - v(inp)) / (v(yp) - v(yn)))
setplot const
let beta = ac1.feedback
let kb = 1 / beta
print beta
alter vinp acmag=1
alter vprp acmag=0
alter vprn acmag=0
let ron_s2 = 1 / (@m.xs2p.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xs2p.x1.xm2.msky130_fd_pr__pfet_g5v0d10v5[gds])
let ron_sm = 1 / (@m.xsmp.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xsmp.x1.xm2.msky130_fd_pr__pfet_g5v0d10v5[gds])
print ron_s2 ron_sm

* integrated from 1 kHz to 100 GHz, far above the loop and the switch poles
noise v(outp, outn) vinp dec 20 1k 100G 1
print all > noise_hold_switches.txt
alter rs2p = ron_s2
alter rs2n = ron_s2
alter rsmp = ron_sm
alter rsmn = ron_sm
alter vg2 dc = 0
alter vg2b dc = supply
noise v(outp, outn) vinp dec 20 1k 100G 1
print all > noise_hold_resistors.txt

* sampling: S1e holds the op-amp in unity gain, S1 on
alter rs2p = 1e12
alter rs2n = 1e12
alter rsmp = 1e12
alter rsmn = 1e12
alter vg1 dc = supply
alter vg1b dc = 0
alter vp1 dc = supply
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = supply
alter vkbeta dc = kb
op
setplot const
let ron_s1 = 1 / (@m.xs1p.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xs1p.x1.xm2.msky130_fd_pr__pfet_g5v0d10v5[gds])
let ron_s1e = 1 / (@m.xs1ep.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xs1ep.x1.xm2.msky130_fd_pr__pfet_g5v0d10v5[gds])
print ron_s1 ron_s1e
noise v(sampled) vinp dec 20 1k 100G 1
print all > noise_sample_switches.txt
alter rs1p = ron_s1
alter rs1n = ron_s1
alter rs1ep = ron_s1e
alter rs1en = ron_s1e
alter vg1 dc = 0
alter vg1b dc = supply
noise v(sampled) vinp dec 20 1k 100G 1
print all > noise_sample_resistors.txt
.endc
"}
