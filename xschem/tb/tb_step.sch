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
T {20 MHz clock, 0.5 ns edges, rising at every 50 ns from 50 ns; the control block writes it}  -1260 -400 0 0 0.3 0.3 {}
C {vsource.sym} -1200 -280 0 0 {name=vclk value="pwl(0 0 1 0)"}
C {lab_pin.sym} -1200 -310 0 0 {name=l11 lab=clk}
C {lab_pin.sym} -1200 -250 0 0 {name=l12 lab=0}
T {input: +0.5 V for channel A's samples and -0.5 V for channel B's, so OUT steps by 1 V differential in every hold; it moves 10 ns after each sampling instant, when both of the channel's S1e and S1 are off, and the control block writes it; through 50 Ohm per side} -1260 -120 0 0 0.3 0.3 {}
C {vsource.sym} -1200 0 0 0 {name=vstep value="pwl(0 0.5 1 0.5)"}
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
C {code_shown.sym} -1260 280 0 0 {name=params only_toplevel=false value="* default for runs by hand; the corner's later .param vdd wins
.param vdd=3.3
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

* Channel A holds from its sampling instant at 250 ns (run 1), channel B from 300 ns (run 2).
* Each run stops the clock low after the falling edge inside the judged slot and freezes the input
* there, so its record up to the read edge (the 50 % point of the rising edge that ends the slot) is that of the
* running cell, and the value 1 us after the hold edge is the final value. drift_uv is the change
* over the last 0.5 us. The sources are written here for each run, which saves the reset that a
* parameter change would need.
* Steps are at most 5 ns, and the grid source's corners force time points every 0.5 ns over the
* judged slot. At tt, 3.0 V, -40 C the judged time moved by 0.002 ns against 1 ns steps; against
* 0.1 ns steps throughout, a stand-in of the cell moved by less than 0.01 ns.
* each run opens a new plot, so every vector is made again inside the loop
op
foreach run 1 2
  let supply = mean(v(vdd))
  let edges = 8
  let moves = 7
  let corners = 101
  let slot = 200e-9 + 50e-9 * $run
  let freeze = slot + 26e-9

  * clock: rising at 50 ns steps, high for 25 ns; corners after freeze move 1 s on
  let clock = 0 * vector(2 + 8 * edges)
  let k = 0
  while k < edges
    let rise = 50e-9 * (k + 1)
    let clock[2 + 8 * k] = rise
    let clock[4 + 8 * k] = rise + 0.5e-9
    let clock[5 + 8 * k] = supply
    let clock[6 + 8 * k] = rise + 25e-9
    let clock[7 + 8 * k] = supply
    let clock[8 + 8 * k] = rise + 25.5e-9
    let k = k + 1
  end
  let late = (clock gt freeze) * (vector(2 + 8 * edges) % 2 eq 0)
  let clock = clock + late

  * input: +0.5 for A's samples, -0.5 for B's, moving 10 ns after each sampling instant
  let input = 0 * vector(2 + 4 * moves)
  let input[1] = 0.5
  let k = 0
  while k < moves
    let move = 50e-9 * (k + 1) + 10e-9
    let level = 0.5 - (k % 2)
    let input[2 + 4 * k] = move
    let input[3 + 4 * k] = level
    let input[4 + 4 * k] = move + 0.5e-9
    let input[5 + 4 * k] = -level
    let k = k + 1
  end
  let late = (input gt freeze) * (vector(2 + 4 * moves) % 2 eq 0)
  let input = input + late

  let grid = 0 * vector(2 * corners)
  let k = 0
  while k < corners
    let grid[2 * k] = slot + 0.5e-9 * k
    let k = k + 1
  end

  alter @vclk[pwl] = clock
  alter @vstep[pwl] = input
  alter @vgrid[pwl] = grid
  let stop = slot + 1.01u
  tran 5n $&stop 0 5n

  * a run that starts on the wrong channel has no falling edge of A's P1e here, and the failed
  * measure voids it
  meas tran start_a when v(xdut.a_p1e)=1.0 fall=1 from=50n to=55n
  let started = start_a
  let out = v(outp) - v(outn)
  if $run = 1
    let phase = v(xdut.a_p2) / v(vdd)
  else
    let phase = v(xdut.b_p2) / v(vdd)
  end
  meas tran hold_edge when phase=0.5 rise=3
  let read_edge = 250.25e-9 + 50e-9 * $run
  print read_edge
  let later = hold_edge + 1u
  let half = hold_edge + 0.5u
  meas tran final_value find out at=$&later
  meas tran halfway find out at=$&half
  let drift_uv = 1e6 * (final_value - halfway)
  print drift_uv
  if $run = 1
    wrdata step_1.dat out
  else
    wrdata step_2.dat out
  end
end
.endc
"}
