v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supplies, references and bias; the bias current has its own supply, so vvdd carries the cell's current only} -1260 -640 0 0 0.3 0.3 {}
C {vsource.sym} -1200 -520 0 0 {name=vvdd value=\{vdd\}}
C {lab_pin.sym} -1200 -550 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1200 -490 0 0 {name=l2 lab=0}
C {vsource.sym} -1080 -520 0 0 {name=vvss value=0}
C {lab_pin.sym} -1080 -550 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -1080 -490 0 0 {name=l4 lab=0}
C {vsource.sym} -960 -520 0 0 {name=vvcm value=\{vdd/2\}}
C {lab_pin.sym} -960 -550 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} -960 -490 0 0 {name=l6 lab=0}
C {vsource.sym} -840 -520 0 0 {name=vbias value=\{vdd\}}
C {lab_pin.sym} -840 -550 0 0 {name=l7 lab=biassupply}
C {lab_pin.sym} -840 -490 0 0 {name=l8 lab=0}
C {isource.sym} -720 -520 0 0 {name=ibias value=20u}
C {lab_pin.sym} -720 -550 0 0 {name=l9 lab=biassupply}
C {lab_pin.sym} -720 -490 0 0 {name=l10 lab=ibias}
T {20 MHz clock, 0.5 ns edges, rising at every 50 ns from 50 ns; it stops low after the falling edge before freeze} -1260 -400 0 0 0.3 0.3 {}
C {vsource.sym} -1200 -280 0 0 {name=vclk value="pwl(0 0 \{edge(50n)\} 0 \{edge(50.5n)\} \{vdd\} \{edge(75n)\} \{vdd\} \{edge(75.5n)\} 0 \{edge(100n)\} 0 \{edge(100.5n)\} \{vdd\} \{edge(125n)\} \{vdd\} \{edge(125.5n)\} 0 \{edge(150n)\} 0 \{edge(150.5n)\} \{vdd\} \{edge(175n)\} \{vdd\} \{edge(175.5n)\} 0 \{edge(200n)\} 0 \{edge(200.5n)\} \{vdd\} \{edge(225n)\} \{vdd\} \{edge(225.5n)\} 0 \{edge(250n)\} 0 \{edge(250.5n)\} \{vdd\} \{edge(275n)\} \{vdd\} \{edge(275.5n)\} 0 \{edge(300n)\} 0 \{edge(300.5n)\} \{vdd\} \{edge(325n)\} \{vdd\} \{edge(325.5n)\} 0 \{edge(350n)\} 0 \{edge(350.5n)\} \{vdd\} \{edge(375n)\} \{vdd\} \{edge(375.5n)\} 0 \{edge(400n)\} 0 \{edge(400.5n)\} \{vdd\} \{edge(425n)\} \{vdd\} \{edge(425.5n)\} 0)"}
C {lab_pin.sym} -1200 -310 0 0 {name=l11 lab=clk}
C {lab_pin.sym} -1200 -250 0 0 {name=l12 lab=0}
T {input: +0.5 V for channel A's samples and -0.5 V for channel B's, so OUT steps by 1 V differential in every hold; it moves 10 ns after each sampling instant, when both of the channel's S1e and S1 are off; through 50 Ohm per side} -1260 -120 0 0 0.3 0.3 {}
C {vsource.sym} -1200 0 0 0 {name=vstep value="pwl(0 0.5 \{edge(60n)\} 0.5 \{edge(60.5n)\} -0.5 \{edge(110n)\} -0.5 \{edge(110.5n)\} 0.5 \{edge(160n)\} 0.5 \{edge(160.5n)\} -0.5 \{edge(210n)\} -0.5 \{edge(210.5n)\} 0.5 \{edge(260n)\} 0.5 \{edge(260.5n)\} -0.5 \{edge(310n)\} -0.5 \{edge(310.5n)\} 0.5 \{edge(360n)\} 0.5 \{edge(360.5n)\} -0.5)"}
C {lab_pin.sym} -1200 -30 0 0 {name=l13 lab=step}
C {lab_pin.sym} -1200 30 0 0 {name=l14 lab=0}
C {vcvs.sym} -1060 0 0 0 {name=esourcep value=0.5}
C {lab_pin.sym} -1060 -30 0 0 {name=l15 lab=sourcep}
C {lab_pin.sym} -1060 30 0 0 {name=l16 lab=vcm}
C {lab_pin.sym} -1100 -20 0 0 {name=l17 lab=step}
C {lab_pin.sym} -1100 20 0 0 {name=l18 lab=0}
C {vcvs.sym} -940 0 0 0 {name=esourcen value=-0.5}
C {lab_pin.sym} -940 -30 0 0 {name=l19 lab=sourcen}
C {lab_pin.sym} -940 30 0 0 {name=l20 lab=vcm}
C {lab_pin.sym} -980 -20 0 0 {name=l21 lab=step}
C {lab_pin.sym} -980 20 0 0 {name=l22 lab=0}
C {res.sym} -820 0 0 0 {name=rsourcep value=50 m=1}
C {lab_pin.sym} -820 -30 0 0 {name=l23 lab=sourcep}
C {lab_pin.sym} -820 30 0 0 {name=l24 lab=inp}
C {res.sym} -700 0 0 0 {name=rsourcen value=50 m=1}
C {lab_pin.sym} -700 -30 0 0 {name=l25 lab=sourcen}
C {lab_pin.sym} -700 30 0 0 {name=l26 lab=inn}
T {the cell and the next stage} -400 -640 0 0 0.3 0.3 {}
C {sha_2ch.sym} -240 -520 0 0 {name=xdut}
C {lab_pin.sym} -320 -520 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -320 -500 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -320 -480 0 0 {name=l29 lab=clk}
C {lab_pin.sym} -320 -460 0 0 {name=l30 lab=inp}
C {lab_pin.sym} -320 -440 0 0 {name=l31 lab=inn}
C {lab_pin.sym} -320 -420 0 0 {name=l32 lab=vcm}
C {lab_pin.sym} -320 -400 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} -160 -520 0 1 {name=l34 lab=outp}
C {lab_pin.sym} -160 -500 0 1 {name=l35 lab=outn}
C {capa.sym} 0 -500 0 0 {name=clp m=1 value=1p}
C {lab_pin.sym} 0 -530 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 0 -470 0 0 {name=l37 lab=0}
C {capa.sym} 120 -500 0 0 {name=cln m=1 value=1p}
C {lab_pin.sym} 120 -530 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 120 -470 0 0 {name=l39 lab=0}
C {code_shown.sym} -1260 280 0 0 {name=params only_toplevel=false value="* defaults for runs by hand; the corner's later .param vdd wins
.param vdd=3.3
* every clock and input edge after freeze moves past the end of the run
.param freeze=1
.func edge(t) \{t + (t > freeze ? 1 : 0)\}
"}
C {code_shown.sym} -1260 480 0 0 {name=start only_toplevel=false value="* channel A samples first, its first sampling instant is the rising edge at 50 ns;
* channel B holds at t = 0, so its summing nodes and both control nodes start from set values
.ic v(xdut.xclk.master)=0 v(xdut.xclk.hold_a)=0 v(xdut.xclk.hold_b)=\{vdd\}
.ic v(xdut.a_cmc)=1.2 v(xdut.b_cmc)=1.2 v(xdut.b_sp)=\{vdd/2\} v(xdut.b_sn)=\{vdd/2\}
"}
T {time points: corners every 0.5 ns over the judged slot, set by the control block} -400 -120 0 0 0.3 0.3 {}
C {vsource.sym} -340 0 0 0 {name=vgrid value="pwl(0 0 1 0)"}
C {lab_pin.sym} -340 -30 0 0 {name=l40 lab=grid}
C {lab_pin.sym} -340 30 0 0 {name=l41 lab=0}
C {res.sym} -220 0 0 0 {name=rgrid value=1k m=1}
C {lab_pin.sym} -220 -30 0 0 {name=l42 lab=grid}
C {lab_pin.sym} -220 30 0 0 {name=l43 lab=0}
C {code_shown.sym} -620 280 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Channel A holds from its sampling instant at 250 ns, channel B from 300 ns. Each run stops the
* clock low after the falling edge inside the judged slot and freezes the input there, so its record
* up to the read edge (the rising edge that ends the slot) is that of the running cell, and the
* value 1 us after the hold edge is the final value. drift_uv is the change over the last 0.5 us.
* Steps are at most 5 ns, and the grid source's corners force time points every 0.5 ns over the
* judged slot. At tt, 3.0 V, -40 C the judged time moved by 0.002 ns against 1 ns steps; against
* 0.1 ns steps throughout, a stand-in of the cell moved by less than 0.01 ns.
let corners = 101
let pairs = vector(2 * corners)

alterparam freeze=276n
reset
let k = 0
while k < corners
  let pairs[2 * k] = 250e-9 + 0.5e-9 * k
  let pairs[2 * k + 1] = 0
  let k = k + 1
end
alter @vgrid[pwl] = pairs
tran 5n 1260n 0 5n
* a run that starts on the wrong channel has no falling edge of A's P1e here, and the failed
* measure voids it
meas tran start_a when v(xdut.a_p1e)=1.0 fall=1 from=50n to=55n
let started = start_a
let out = v(outp) - v(outn)
let phase = v(xdut.a_p2) / v(vdd)
meas tran hold_edge when phase=0.5 rise=3
let read_edge = 300e-9
print read_edge
let later = hold_edge + 1u
let half = hold_edge + 0.5u
meas tran final_value find out at=$&later
meas tran halfway find out at=$&half
let drift_uv = 1e6 * (final_value - halfway)
print drift_uv
wrdata step_1.dat out

alterparam freeze=326n
reset
let k = 0
while k < corners
  let pairs[2 * k] = 300e-9 + 0.5e-9 * k
  let pairs[2 * k + 1] = 0
  let k = k + 1
end
alter @vgrid[pwl] = pairs
tran 5n 1310n 0 5n
meas tran start_a when v(xdut.a_p1e)=1.0 fall=1 from=50n to=55n
let started = start_a
let out = v(outp) - v(outn)
let phase = v(xdut.b_p2) / v(vdd)
meas tran hold_edge when phase=0.5 rise=3
let read_edge = 350e-9
print read_edge
let later = hold_edge + 1u
let half = hold_edge + 0.5u
meas tran final_value find out at=$&later
meas tran halfway find out at=$&half
let drift_uv = 1e6 * (final_value - halfway)
print drift_uv
wrdata step_2.dat out
.endc
"}
