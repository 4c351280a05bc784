v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -600 0 0 0 {name=vvdd value=\{vdd\}}
C {lab_pin.sym} -600 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -600 30 0 0 {name=l2 lab=0}
C {vsource.sym} -500 0 0 0 {name=vvss value=0}
C {lab_pin.sym} -500 -30 0 0 {name=l3 lab=vss}
C {gnd.sym} -500 30 0 0 {name=l4 lab=0}
C {vsource.sym} -400 0 0 0 {name=vclk value=\{vdd\}}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=clk}
C {gnd.sym} -400 30 0 0 {name=l6 lab=0}
C {vsource.sym} -300 0 0 0 {name=vclkb value=0}
C {lab_pin.sym} -300 -30 0 0 {name=l7 lab=clkb}
C {gnd.sym} -300 30 0 0 {name=l8 lab=0}
C {vsource.sym} -200 100 0 0 {name=vcm value=\{vdd/2\}}
C {lab_pin.sym} -200 70 0 0 {name=l9 lab=cm}
C {gnd.sym} -200 130 0 0 {name=l10 lab=0}
C {vsource.sym} -200 0 0 0 {name=voffset value=0}
C {lab_pin.sym} -200 -30 0 0 {name=l11 lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l12 lab=cm}
C {vsource.sym} -100 -60 0 0 {name=vpa value=0.5m}
C {lab_pin.sym} -100 -90 0 0 {name=l13 lab=a}
C {lab_pin.sym} -100 -30 0 0 {name=l14 lab=in}
C {vsource.sym} -100 60 0 0 {name=vpb value=0.5m}
C {lab_pin.sym} -100 30 0 0 {name=l15 lab=in}
C {lab_pin.sym} -100 90 0 0 {name=l16 lab=b}
C {tgate_l.sym} 100 0 0 0 {name=xdut}
C {lab_pin.sym} 20 0 0 0 {name=l17 lab=a}
C {lab_pin.sym} 180 0 0 1 {name=l18 lab=b}
C {lab_pin.sym} 100 -60 0 1 {name=l19 lab=clk}
C {lab_pin.sym} 100 60 0 1 {name=l20 lab=clkb}
C {lab_pin.sym} 60 -60 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 60 60 0 0 {name=l22 lab=vss}
T {1 mV across the switch, centred on the input} -140 130 0 0 0.2 0.2 {}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="
* vdd for runs by hand; the corner's later .param vdd wins
.param vdd=3.3
.param span=0.25
.csparam span=\{span\}
.control
set num_threads=1
let start = -span
dc voffset $&start $&span 0.025
let ron = (v(a) - v(b)) / (-i(vpa))
let ron_max_ohm = vecmax(ron)
let ron_ratio = vecmax(ron) / vecmin(ron)
print ron_max_ohm
print ron_ratio
.endc
"}
