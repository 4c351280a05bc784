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
T {20 MHz clock, 0.5 ns edges, rising at every 50 ns from 50 ns} -1260 -400 0 0 0.3 0.3 {}
C {vsource.sym} -1200 -280 0 0 {name=vclk value="pulse(0 \{vdd\} 50n 0.5n 0.5n 24.5n 50n)"}
C {lab_pin.sym} -1200 -310 0 0 {name=l11 lab=clk}
C {lab_pin.sym} -1200 -250 0 0 {name=l12 lab=0}
T {input: 25 cycles in 512 samples at 20 MS/s (0.9765625 MHz), 1 Vpp differential around VCM through 50 Ohm per side, with the noise source in series} -1260 -120 0 0 0.3 0.3 {}
C {vsource.sym} -1200 120 0 0 {name=vtone value="sin(0 0.5 \{fin\} 0 0 \{phase\})"}
C {lab_pin.sym} -1200 90 0 0 {name=l13 lab=clean}
C {lab_pin.sym} -1200 150 0 0 {name=l14 lab=0}
C {vsource.sym} -1200 0 0 0 {name=vnoise value="trrandom(2 50n 12.5n \{sqrt(noise_v2)\} 0)"}
C {lab_pin.sym} -1200 -30 0 0 {name=l40 lab=staircase}
C {lab_pin.sym} -1200 30 0 0 {name=l41 lab=clean}
T {1 ns rounding of the steps: a bare step stopped the run at ff} -1100 180 0 0 0.3 0.3 {}
C {res.sym} -1080 260 0 0 {name=rround value=1k m=1}
C {lab_pin.sym} -1080 230 0 0 {name=l42 lab=staircase}
C {lab_pin.sym} -1080 290 0 0 {name=l43 lab=tone}
C {capa.sym} -960 260 0 0 {name=cround m=1 value=1p}
C {lab_pin.sym} -960 230 0 0 {name=l44 lab=tone}
C {lab_pin.sym} -960 290 0 0 {name=l45 lab=clean}
C {vcvs.sym} -1060 0 0 0 {name=esourcep value=0.5}
C {lab_pin.sym} -1060 -30 0 0 {name=l15 lab=sourcep}
C {lab_pin.sym} -1060 30 0 0 {name=l16 lab=vcm}
C {lab_pin.sym} -1100 -20 0 0 {name=l17 lab=tone}
C {lab_pin.sym} -1100 20 0 0 {name=l18 lab=0}
C {vcvs.sym} -940 0 0 0 {name=esourcen value=-0.5}
C {lab_pin.sym} -940 -30 0 0 {name=l19 lab=sourcen}
C {lab_pin.sym} -940 30 0 0 {name=l20 lab=vcm}
C {lab_pin.sym} -980 -20 0 0 {name=l21 lab=tone}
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
.param fin=25/512*20e6
.param phase=20
.param start=-1
* thermal noise at the hold output in V^2, sampled and hold terms with the switches as resistors, from
* tb_noise_ac at each corner (ff, -40 C, 3.6 V; ss, 125 C, 3.0 V; tt, 27 C, 3.3 V), keyed by the supply
.param noise_v2=\{vdd > 3.45 ? 1.719e-8 : vdd < 3.15 ? 3.086e-8 : 2.245e-8\}
"}
C {code_shown.sym} -1260 480 0 0 {name=start only_toplevel=false value="* channel A samples first, its first sampling instant is the rising edge at 50 ns;
* channel B holds at t = 0, so its summing nodes and both control nodes start from set values
.ic v(xdut.xclk.master)=0 v(xdut.xclk.hold_a)=0 v(xdut.xclk.hold_b)=\{vdd\}
.ic v(xdut.a_cmc)=\{start < 0 ? 1.2 : start * vdd\} v(xdut.b_cmc)=\{start < 0 ? 1.2 : start * vdd\}
.ic v(xdut.b_sp)=\{vdd/2\} v(xdut.b_sn)=\{vdd/2\}
"}
C {code_shown.sym} -620 280 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the noise source holds each value for 50 ns from 37.5 ns before a sampling instant, clear of the
* clock edges, so every sample takes exactly one value of variance noise_v2 (white to 10 MHz,
* 2 noise_v2 50 ns in V^2/Hz); a step on a clock edge stopped the run at ss
tran 5n 26201.25n 0 5n
meas tran start_a when v(xdut.a_p1e)=1.0 fall=1 from=50n to=55n
let started = start_a
let out = v(outp) - v(outn)
let idd = -i(vvdd)
let read_first = 650.25e-9
let read_period = 50e-9
let samples = 512
let cycles = 25
print read_first read_period samples cycles
wrdata tone.dat out idd
.endc
"}
