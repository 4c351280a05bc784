# drogue-cells

drogue-cells is a Tcl library of Magic layout generators for 3.3 V analog
design on SKY130, built on the thick-oxide devices
sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 and the MiM
capacitor sky130_fd_pr__cap_mim_m3_1. Each generator paints its own devices
from keyword arguments in microns, with no kit device generator and no kit
macro, labels its ports on metal and returns the cell name. The library is
proved on the input stage of a pipelined converter, the two-channel
flip-around sample-and-hold of *A Design of Pipelined Analog-to-Digital
Converter with Multi SHA Structure*.

## Primitives

| Procedure | Draws | Arguments (um) |
|---|---|---|
| `drogue::mos` | a row of nfet or pfet fingers with shared diffusion, the terminal named by `-ends` on the end columns and strapped below, the other terminal above, gates joined under the lower strap, dummies at both ends, in its own ring | `-type n\|p -w -l -nf -ends s\|d -dummies -ring -ringwidth -name -replace` |
| `drogue::ring` | a closed p+ tap ring in the substrate or n+ tap ring in an n-well, contacted to met1 all round | `-kind p\|n -box {x1 y1 x2 y2} -width -net -name -replace` |
| `drogue::tgate` | a CMOS transmission gate, nfet in a p+ ring below the pfet in its n-well ring, joined by met2, the terminal named by `-ends` on the end columns | `-wn -wp -l -nf -ends a\|b -dummies -ringwidth -name -replace` |
| `drogue::mirror` | a 1:ratio current mirror, interdigitated in one row (`-style inter`) or common-centroid in two rows (`-style cc`), dummies at both ends, in its own ring | `-style inter\|cc -type n\|p -w -l -nf -ratio -dummies -ring -ringwidth -name -replace` |
| `drogue::diffpair` | a common-centroid differential pair in two rows (ABBA over BAAB), dummies at both ends, tail strapped on both rows, in its own ring | `-type n\|p -w` (or `-wa -wb`) `-l -nf -dummies -ring -ringwidth -name -replace` |
| `drogue::mimarray` | a rows x cols array of square sky130_fd_pr__cap_mim_m3_1 units split into `-split` common-centroid capacitors, top plates on met4 tracks to met3 buses above, bottom plates on met3 tracks to met2 buses below, neighbouring columns mirrored so that no channel holds both plates' tracks, a ring of dummy units tied to B, in a p+ ring | `-unit -rows -cols -split -ringwidth -name -replace` |

`-w`, `-wn` and `-wp` are total widths, split evenly over the fingers. In a
mirror `-w` and `-nf` belong to the diode-connected device and the output
device has `-ratio` times both. Fingers of the mirror and the diff pair come
in pairs that share a drain, so `-nf` is even there; `-wb` of a diff pair is
drawn at the finger width of half A. A
generator refuses a garbled call with one error line that names the
argument. It does not clamp to the rules, so a size below a rule is drawn as
asked and fails DRC. The rule values live in `lib/drogue/rules_5v0.tcl`,
each with the name of the kit rule it comes from.

A dummy finger shares the diffusion of the end column beside it, so its
source and drain are on that column's net. Its gate goes to the rail of its
kind: an nfet dummy's gate to the p+ ring and a pfet dummy's gate to the
n-well ring (B, or VSS and VDD in the transmission gate). The gate is
contacted beside the lower gate bar and carried on li to the side of the
ring. A row drawn with `-ring 0` joins its dummy gates to a closed li frame
just outside the row, with met1 along its bottom labelled B as the last
port, and the designer ties B to the rail of the ring placed around the
row. Such a row fails the tap rules LU.2, LU.3 and nwell.4 until that ring
is there. With `-dummies 0` it has neither frame nor port B.

| Option | Values | Default | Takes the end columns |
|---|---|---|---|
| `-ends` of `drogue::mos` | `s`, `d` | `s` | the source or the drain |
| `-ends` of `drogue::tgate` | `a`, `b` | `a` | A or B, in both rows |

The dummies and the junction area that Magic gives them land on the net at
the ends, which should be a rail or the less sensitive terminal. With an
even finger count the other terminal sits only between fingers, in nf/2
columns, while the end terminal has nf/2 + 1 and one more for each dummy,
so the other terminal has the smaller junction. With an odd
count one end is the source and the other the drain, whichever `-ends`
names. Mirrors and diff pairs keep their common source at the ends.
A name made by the generator ends in `_d` or `_b` when `-ends` is not the
default.

Magic 8.3.629 gives the first device whose source and drain are both on
one node that node's whole diffusion as its source area, on top of the
share each finger already carries. tgate_l has 15 fingers, so A and B
each hold one nfet and one pfet dummy (`signoff extract
signoff/primitives.toml tgate_l`). Each nfet dummy carries as =
12.625 um2 and ps = 95.05 um beside the fingers' 0.7 um2 each, and each
pfet dummy 25.25 um2 beside 1.4 um2, so the extracted netlist gives A and
B about twice their drawn junction. The figures are the same with the
dummy gates on the rails as they were with the gates on the end nets.
`tests/test_dummies.py` holds this on `drogue::mos -type n -w 2 -l 0.5
-nf 2` with both values of `-ends`: the first dummy carries the end net's
whole 1.13 um2 and 10.26 um, the second none, and the end net sums to
1.835 um2 against 1.13 um2 drawn, while the inner net keeps its 0.28 um2.

Every size in microns, every corner of `-box` and every finger width
(`-w / -nf`) must lie on the 5 nm grid. A value off the grid is refused, for
example `drogue::mos: -l must be a multiple of 0.005 um, got '0.452'` or
`drogue::mos: -w / -nf (finger width) must be a multiple of 0.005 um, got
'0.6666666666666666'`. Sizes are read as decimals, so `-w 010` draws 10 um.
Counts (`-nf`, `-ratio`, `-dummies`, `-rows`, `-cols`, `-split`) must be
written without leading zeros. Any legal call, at or above every rule and
on the grid, draws a cell that is clean in DRC and LVS. The ten calls in
`tests/cases/legal_calls.tcl` once drew unclean cells and are signed off as
the cells odd_* of `signoff/primitives.toml`.

A generator refuses a `-name` that is already a cell in Magic, with
`drogue::mos: -name dup is in use; give -replace 1 to draw it anew`. With
`-replace 1` the old cell is deleted and drawn anew, unless it is placed in
another cell, in which case the call is refused and the old cell is left as
it was.

In Magic, started with the kit's rc file:

```tcl
lappend auto_path /path/to/drogue-cells/lib
package require drogue
drogue::tgate -wn 75 -wp 150 -l 0.5 -nf 15 -name tgate_l
drogue::write tgate_l.mag
```

Each signed-off size has an xschem schematic that places the primitive's
symbol with numbers (`xschem/mos_n_s.sch` and so on) and an entry in
`layout/primitives.tcl`; the MiM array's schematics place the unit symbol
`xschem/mimarray.sym` once for each unit, so that every unit draws its own
mismatch in simulation as it does in the extracted netlist. The port order is:

| Cell | Ports |
|---|---|
| MOS row | D G S B |
| transmission gate | A B CLK CLKB VDD VSS |
| mirror | IN OUT S B (IN is the diode-connected drain and the gates) |
| diff pair | DA DB GA GB S B |
| ring | B |
| MiM array | TOP BOT B with one capacitor, TOP1 BOT1 TOP2 BOT2 ... B with more |

## Use in a designer's own work

Magic is started with the kit's rc file, the package is loaded and a
generator is called as shown above. A generator does not save. Save its
cell with `drogue::write PATH`, which calls Magic's `save` and then writes
back the cell's HVI mask hint. Each p+ ring (and an nfet row drawn with
`-ring 0`) carries a hint that covers the thick oxide on the grid, because
the kit's GDS output would otherwise widen a ring side narrower than
0.84 um about its middle and put HVI edges on a half step (x.1b). Magic
8.3.629 keeps a hint set by its `property` command for the session only and
saves it as an empty string, so a cell saved with plain `save` fails x.1b
wherever a ring width is an odd number of steps below 0.47 um.

The symbols are put on xschem's path by one line after the kit's own rc
file, in the designer's `xschemrc`:

```tcl
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :/path/to/drogue-cells/xschem
```

Without the second line xschem writes a netlist in which every drogue
instance is missing. A schematic places the symbol with the numbers of the
generator call:

| Symbol | Parameters | Generator arguments |
|---|---|---|
| mos_n, mos_p | `w l nf` | `-w w -l l -nf nf` |
| tgate | `wn wp l nf` | `-wn wn -wp wp -l l -nf nf` |
| mirror_n, mirror_p | `wa wb l nfa nfb` | `-w wa -l l -nf nfa -ratio R` with `wb` = R `wa` and `nfb` = R `nfa` |
| diffpair_n, diffpair_p | `wa wb l nf` | `-wa wa -wb wb -l l -nf nf`, or `-w wa` when `wa` = `wb` |
| mimarray | `unit` | `-unit unit`, one symbol for each active unit, with its plates on the capacitor's TOP and BOT |
| ring_p, ring_n | none | the ring holds no device |
| dummy_n, dummy_p | `w l count` | the finger width, `-l` and the number of dummy fingers on the net |

Rings do not appear in the schematic, but dummies do. Sign-off's LVS drops
only a device whose source, gate and drain share one net, and a dummy with
its gate on the rail and its diffusion on a signal net is compared like any
other device. The schematic places `dummy_n` or `dummy_p` on each net that
holds dummies, with T on that net, B on the rail, `w` the finger width and
`count` the number of dummy fingers on T. A row with an even finger count
has 2 `-dummies` on its end net, and one with an odd count has `-dummies`
on each terminal. A common-centroid mirror or diff pair has two rows, or
one when each device has a single finger pair. The dummy symbols are
netlisted for LVS only (xschem's `lvs_format`), so a simulation of the
schematic runs without them, and the extracted netlist has them.

A cell of the designer's own is signed off with the machine's `signoff`
command, which runs DRC, LVS and extraction and simulates the extracted
netlist. The smallest configuration names the cell, its layout and its
schematic netlist, the three corners and one row measured by a testbench:

```toml
name = "my_mirror"
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[library]
cells = ["my_mirror"]
layout = "{cell}.mag"
schematic = "{cell}.spice"

[[bench]]
name = "ratio"
deck = "tb_my_mirror.spice"

[[spec]]
name = "ratio"
figure = "ratio.ratio_err_pct"
min = -1
max = 1
unit = "%"
cell = "my_mirror"
```

The whole example is in `tests/cases/own_cell/`: the Magic script that
draws `my_mirror` (a common-centroid 1:3 NMOS mirror, 6 um / 1.5 um in
6 fingers), its schematic with the four dummy fingers on S, its symbol,
and the testbench `tb_my_mirror.sch`
(xschem netlists it without `lvs_netlist`, and its ngspice control block
sits in a code symbol). `tests/test_own_cell.py` draws it, netlists it
with the rc file above and requires SIGNOFF PASS. A configuration with no
`[[spec]]` row, or with no row measured by a bench, ends in an error.

## Op-amp

`ota_fcgb` is the SHA's op-amp, drawn in xschem from the primitive symbols:
a fully differential folded cascode with an NMOS input pair, PMOS current
sources and folded cascodes, cascoded NMOS sinks, and two gain-boost
amplifiers (`boost_p`, NMOS input, on the PMOS cascodes and `boost_n`,
PMOS input, on the NMOS cascodes), each with its own common-mode control.
A booster's loads mirror a fixed current. Each of its outputs drives two
sense pairs whose output-side halves drain into both outputs alike, so the
pairs return only the common mode and that loop has one pole, at the
outputs. The pairs correct the difference between the load and folding
currents within their 20 uA tails.
`ota_bias` derives every bias from the 20 uA IBIAS. `cmfb_sc` is the
switched-capacitor common-mode feedback that drives CMC. The schematics are
written by `xschem/ota/generate.py` (`make ota-schematics`). The six core
devices take the budget's sizes from `sizing/sizes.json`, and the bias, the
boosters and the CMFB take theirs from `xschem/ota/sizes.json`.

| Port | Function |
|---|---|
| VDD, VSS | supply |
| IBIAS | 20 uA bias current into the cell |
| INP, INN | inputs, at VCM |
| OUTP, OUTN | outputs |
| CMC | common-mode control, driven by cmfb_sc |
| VREF | nominal control voltage, to which cmfb_sc refreshes Cs' |

`sizing/budget.py` recomputes the settling, noise and current budget from
the gm/Id tables that `sizing/sweep.py` takes from the kit models
(`make sizing`), with cmfb_sc as drawn, and writes `doc/sizing.md` and `sizing/sizes.json`.

The testbench `xschem/tb/tb_loop.sch` rebuilds the flip-around
configuration around the OTA and measures the differential and
common-mode loop gains with Tian's probe. It places ota_fcgb, cmfb_sc,
mimarray_cs and the switches tgate_s1e, tgate_s2, tgate_sm and tgate_l by
their symbols, which print each cell's own name as signoff requires. Both
loop benches of `signoff/sha.toml` run its netlist
`build/netlist/tb_loop.spice`, and the row pm_sample sets hold = 0 in its
`at`, which puts the switches in the sampling phase. The rows dc_gain and
pm are judged on the schematic until the layout exists.

| Parameter | Default | Sets |
|---|---|---|
| hold | 1 | 1 for the hold phase (P2 on), 0 for the sampling phase (P1 on) |
| cload | 1p | load behind each merge switch SM |
| drive | 0 | differential AC drive in series with the op-amp inputs, for the open-loop gain |
| step | 0 | differential step at 5 ns in series with the op-amp inputs |

In hold the summing nodes reach DC through 1 GH inductors, which are open
at 1 kHz and above. An ideal switch on P2 opens these paths in the
sampling phase, where S1e closes the loop, because an inductor across S1e
moved pm_sample by up to 0.4 deg. `tests/test_loop.py` runs the
testbench through `tests/ngspice_batch.py` with these parameters.

Every loop inside the OTA has its own rows as well. `xschem/ota/generate.py`
also writes `ota_fcgb_open` with `boost_n_open` and `boost_p_open` into
`xschem/tb/`, from the same device lists as the real cells. Each booster's
outputs come out apart from the cascode gates they drive (BN_OUTP against
GCNP and so on) and apart from its sense-pair gates (BN_SENSEP and so on).
The drains of both halves of every sense pair come out as well, named after
the pair and its half (BN_DRAIN9A for the sense half of boost_n's x9,
BN_DRAIN9B for its reference half, up to BP_DRAIN15B).
The testbench `xschem/tb/tb_boost_loop.sch` is the configuration of
tb_loop, with the same parameters, around `ota_fcgb_open`. It closes every
break through the zero-volt source of a Tian probe, and its control block
excites one break at a time: the main outputs, then each booster's
differential and common-mode loop. It prints each loop's phase margin, each
booster's unity-gain frequency over the main loop's and over the frequency
at which the main loop's phase reaches -135 deg, and the smallest share of
a sense pair's tail current in either half. The shares are read through a
zero-volt source between each drain port and the net that the real cell
ties it to, and never by device name, so that they run on an extracted
netlist too. A drain also carries its junction and impact-ionization
currents into the bulk, which moved a share by at most 3.3e-4 against the
devices' channel currents. `tests/test_boost_sense.py` checks the ports,
the sources and the share arithmetic. `signoff/sha.toml` lists
`ota_fcgb_open` as a cell, so that signoff netlists it as it does ota_fcgb,
and judges its rows on the schematic.

## Clock generator

`clkgen_nol` makes the switch phases of both channels from the 20 MHz CLK.
`xschem/clock/generate.py` writes it from `xschem/clock/sizes.json`
(`make clock-schematics`) out of the mos_n and mos_p symbols, with tgate in
the divider, all thick-oxide.

| Port | Function |
|---|---|
| VDD, VSS | supply |
| CLK | 20 MHz master clock, 0 to VDD |
| A_P1E, A_P1EB | CLK and CLKB of channel A's S1e |
| A_P1, A_P1B | CLK and CLKB of channel A's S1, and P1, P1B of its cmfb_sc |
| A_P2, A_P2B | CLK and CLKB of channel A's S2 and SM, and P2, P2B of its cmfb_sc |
| B_P1E ... B_P2B | the same for channel B |

A master-slave divider of transmission gates toggles its two selects on the
falling CLK edge, so they are still for about 24 ns before each rising edge. At
the rising edge a NAND of the buffered clock and one channel's select sets a
cross-coupled NAND latch, whose outputs hold_a and hold_b mark the channel
that holds. Both sampling instants therefore pass through the same two
gates, and the divider only chooses which one fires. The divider has a clock
buffer of its own, so that its data-dependent load stays off the clock of
the two NAND gates. In each channel a NOR gate makes P1e from the latch,
two long-channel inverters delay it into P1, and a second NOR gate makes P2.
P2 waits until P1B, sensed through three long-channel inverters, shows S1
off, and P1e waits for P2B in the same way. A long-channel inverter in the
release path makes SM open well after the rising edge. Every phase and its
complement are driven from one node through three stages of equal size, an
always-on pass gate taking the place of the first inverter on the true side.

At the rising CLK edge that ends channel A's sampling slot, S1e cuts off
0.65 to 1.20 ns after the edge, which is channel A's sampling instant. S1
cuts off 1.1 to 2.6 ns later, and S2 and SM close after a further gap. At the
next rising edge, which ends the hold slot, SM and S2 open, and S1e and S1
close a gap after S2 is off. Channel B's instant falls on that same edge, and
its phases are channel A's shifted by 50 ns.

The divider and the latch need a start state. With CLK low at t = 0 and
rising edges at 50, 100, 150 ns and so on, these lines make channel A sample
first, with its first instant at the edge at 50 ns:

```
.ic v(xdut.master)=0 v(xdut.hold_a)=0 v(xdut.hold_b)={vdd}
```

The cell is xdut in tb_clock. In the benches of sha_2ch, where it is
instance xclk inside xdut, the nets are v(xdut.xclk.master),
v(xdut.xclk.hold_a) and v(xdut.xclk.hold_b).

The next stage reads OUT at the rising CLK edge that ends a hold slot, and
the step and tone testbenches read it at the 50 % point of that edge. SM
keeps at least 90 % of its on conductance until 1.31 ns after that point at
worst. That is 0.66 ns after the generator's own sampling instant at the same
edge, so a next stage clocked by a generator of this design also samples
before SM opens.

The testbench `xschem/tb/tb_clock.sch`, written by the same script, loads
the cell with each channel's real switches: two tgate_l with both terminals
at VCM - 0.25 V and at VCM + 0.25 V, two each of tgate_s1e, tgate_s2 and
tgate_sm at VCM, and a cmfb_sc. Controlled sources copy every phase onto
probe switches of the same cells. Each probe has 20 mV across it and an
identical twin has none, so the difference of their currents is the
conduction without the gate coupling. Times are read where a switch's
conductance crosses 1 % of its on value, after the rising edges at 50, 100
and 150 ns. The deck integrates with Gear's method at reltol 1e-4, because
trapezoidal integration rang on the phase nets and put 10 uA into the
probes, and at reltol 1e-3 the step control moved the two instants apart by
up to 12 ps. `tests/test_clock.py` finds the lead again from the gate
voltages and DC sweeps of the switches, and requires a failure when the
S1e probes lose their twins. It also prints the time of one run, which was
13.7 to 15.8 s at tt with one ngspice thread on a shared machine. By
ngspice's rusage, about 7.5 s of that reads and expands the kit's models and
5.4 s is the transient. A run at ss, 125 C, 3.0 V took 15.9 s.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| thd_clock_lead | S1e off to S1 off, input at VCM -+ 0.25 V | at least 0.5 ns | S1 opening 0.1 ns before S1e leaves about 8 fC on Cs (THD near -49 dB), and the margin covers mismatch and the wiring of the long S1 lines |
| thd_clock_gap | S1e and S1 off to S2 on, and S2 off to S1e and S1 on | at least 0.5 ns | an overlap drives the op-amp output from the input source; the gap is smallest at ff |
| spur_clock_order | one channel's S1e off to the other channel's S1 on | at least 0.5 ns | the channels share the input behind 50 Ohm |
| settling_clock_merge | the opening SM off to the other SM on | at least 0.5 ns | two merge switches on at once join the op-amp outputs |
| settling_clock_edge | slowest 10-90 % edge of any phase | at most 1 ns | the settling rows count from the hold edge with 0.5 ns bench edges |
| spur_clock_skew | B's instant against A's plus 50 ns, larger of both orders | within 31 ps | -80 dBc at 1.0156 MHz, 20 dB below the spur row |
| settling_clock_read | rising CLK edge to the opening SM below 90 % | at least 0.5 ns | SM must stay on past the read instant |
| current_clock | mean supply current of clkgen_nol | at most 0.3 mA | the share of the cell budget for clocks |

The rows run at every corner and at the four vertices of 3.0 to 3.6 V and
-40 to 125 C. `signoff run signoff/sha.toml` at commit a2591fe met every row
on the schematic. They stay in `signoff/pending` until clkgen_nol is laid
out.

| Row | Worst | At |
|---|---|---|
| thd_clock_lead | 1.09 ns | ff, -40 C, 3.6 V |
| thd_clock_gap | 1.16 ns | ff, -40 C, 3.6 V |
| spur_clock_order | 3.26 ns | ff, -40 C, 3.6 V |
| settling_clock_merge | 1.67 ns | ff, -40 C, 3.6 V |
| settling_clock_edge | 0.46 ns | ss, 125 C, 3.0 V |
| spur_clock_skew | 1.8 ps | ss, 125 C, 3.0 V |
| settling_clock_read | 1.31 ns | ff, -40 C, 3.6 V |
| current_clock | 0.158 mA (0.137 mA at ff, -40 C, 3.6 V) | ff, 125 C, 3.6 V |

## Sample-and-hold cell

`sha_2ch` holds two identical flip-around channels, each with its own
ota_fcgb, cmfb_sc, the Cs arrays mimarray_cs (18 units of 7.9 um per side),
the input switches S1 (tgate_l), the top-plate switches S1e (tgate_s1e), the
feedback switches S2 (tgate_s2) and the merge switches SM (tgate_sm), which
put the holding channel's outputs on OUTP and OUTN. clkgen_nol drives both
channels, and `sha_bias` mirrors the single IBIAS into one 20 uA output for
each op-amp, because two op-amps on one IBIAS node split it (199.7 uA in
each tail instead of 400 uA). `xschem/sha/generate.py` writes both cells
from `xschem/sha/sizes.json`, and mimarray_cs from the Cs of
`sizing/sizes.json` (`make sha-schematics`).

| Port | Function |
|---|---|
| VDD, VSS | supply, 3.0 to 3.6 V, one ground for the whole cell |
| CLK | 20 MHz master clock, 0 to VDD |
| INP, INN | 1 Vpp differential input around VCM |
| OUTP, OUTN | merged 20 MS/s held output |
| VCM | common-mode reference, VDD/2 |
| IBIAS | 20 uA reference current into the cell |

Each channel samples on the bottom plates of Cs while S1e holds its op-amp
in unity gain, so the top plates store VCM plus the op-amp's offset. S1e
opens first at the channel's sampling instant, S1 follows, and in hold S2
closes the loop around Cs and SM joins the channel to OUT. The next stage
must sample OUT at the 50 % point of the rising CLK edge that ends the hold
slot, because SM kicks OUT by 23 to 29 mV differential as it opens, and the
clock generator keeps SM on until at least 1.31 ns after that point
(settling_clock_read). The bias copies are 20 uA within 2.6 % at every corner
and vertex (largest at ff, 125 C, 3.6 V), with long-channel mirrors, which
`tests/test_sha_bias.py` holds to 3 %.

The step testbench `xschem/tb/tb_step.sch` drives the cell through 50 Ohm
per side, with 1 pF on each output. The input is +0.5 V differential for
channel A's samples and -0.5 V for channel B's, so OUT steps by 1 V in every
hold slot, and it moves 10 ns after each sampling instant, when the
channel's S1e and S1 are off. The control block writes the clock and the
input for two runs. Run 1 judges channel A's hold from its instant at 250
ns and run 2 channel B's from 300 ns. Each run stops CLK low after the
falling edge inside the judged slot and freezes the input there. Up to the
read edge, 50 ns after the slot starts, the run is therefore that of the
running cell, and the output 1 us after the hold edge (P2's 50 % point) is
the final value. `benches/settle.py` takes the last time at which OUT lies
more than 1 V/4096 from that value, from the hold edge to the read edge,
worst of both runs (row settling). A run that does not start on channel A
fails. The start state is set with `.ic` on the clock generator as above,
on both control nodes (1.2 V) and on channel B's summing nodes, which float
in hold at t = 0.

The drift of the held output between 0.5 and 1 us after the hold edge reads
0.0 uV at every vertex, including 125 C, because the schematic netlists
give the switches no junction areas and ngspice then has no leakage to
integrate. Taken from the off current of a tgate_s1e with junctions of
0.29 um (26 pA per side at 125 C), the drift is about 13 uV over 1 us, 0.05
of the 244 uV limit (*Design review*, section Review of the clock generator and the two-channel cell, N7). The extracted cell will carry
the junctions.

`signoff run signoff/sha.toml` at commit f693095 met settling on the
schematic at every corner and vertex, worst 13.10 ns at ss, -40 C, 3.0 V,
from P2's 50 % point, not from the CLK edge.
The fault input_pair_half_w (half the width on the INN half of both
op-amps' input pairs) reads 14.82 ns at ff, -40 C, 3.0 V on the schematic,
so settling does not catch it, and it is listed in `signoff/pending`.

## Tone testbenches

`xschem/tb/tb_tone.sch` (the short form, 3 cycles in 64 samples,
fin = 0.9375 MHz) and `xschem/tb/tb_tone256.sch` (13 cycles in 256 samples,
fin = 1.015625 MHz) drive sha_2ch with a 1 Vpp differential sine through
50 Ohm per side, with 1 pF on each output and the 20 MHz CLK. Both control
nodes start from `.ic` values (1.2 V), and the lead-in is six clock periods,
the start-up that the row settling_cm_start allows. Sample k is taken at the
rising edge at 600 + 50 k ns and read at the 50 % point of the next rising
edge, which ends its hold slot before SM opens. The deck writes OUT and the
cell's supply current (the VDD port only; IBIAS has its own source) to
`tone.dat`, and `benches/fft.py` interpolates OUT at the read instants and
prints thd_db (harmonics 2 to 9 at their folded bins), spur_dbc (bin N/2 - M),
sndr_db and idd_ma (the mean supply current over the record's slots). The
parameter `start` (0 or 1) starts both control nodes at that share of vdd
instead of 1.2 V.

| Row | Figure | Limit | Worst on the schematic |
|---|---|---|---|
| thd | tone.thd_db, every corner | at most -70 dB | -93.41 dB at ss |
| spur | tone.spur_dbc, every corner | at most -60 dBc | -100.85 dBc at tt |
| spur_mc | tone.spur_dbc, 40 mismatch samples at tt | at most -60 dBc | -75.60 dBc |
| thd_256 | tone256.thd_db at tt | at most -70 dB | -100.39 dB |
| spur_256 | tone256.spur_dbc at tt | at most -60 dBc | -100.70 dBc |
| current | tone.idd_ma, every corner | at most 3 mA | 2.713 mA at ff |
| thd_cold | tone.thd_db at 3.0 V, -40 C, ss and tt | at most -70 dB | -83.53 dB at ss |
| thd_start | tone.thd_db from 0 V and vdd, every corner | at most -70 dB | -93.41 dB at ss |

The figures are from `signoff run signoff/sha.toml` at commit 01a051d. The
start-up case reads within 0.02 dB of the nominal start at every corner, so
the control nodes settle within the lead-in from either rail.

S1's lag during tracking gives a third harmonic of about 2 pi fin Cs dR / 4,
where dR is the swing of the even part of its on-resistance over the input
range, because the even part is not cancelled differentially. At ss, 3.0 V,
-40 C, tgate_l reads 61 to 172 Ohm over VCM -+ 0.25 V (a DC run of the
schematic with 1 mV across), almost monotonic, so the even part moves only
from 107.5 to 119.4 Ohm. With Cs = 1.944 pF (15 units) that is 11.9 Ohm and
an HD3 near -91 dB, against -69.7 dB had the 114 Ohm swing been even. The
cold thd row read -83.5 dB at ss, so S1 keeps its size. The HD3 grows in
proportion to Cs, so 18 units add 1.6 dB. With them the cold row reads
-82.32 dB at ss and -88.04 dB at tt on the schematic (`signoff sim
signoff/sha.toml tone --schematic --corner ss,tt --at temp=-40 --at vdd=3.0
--samples 0` at commit df234c9).

| Fault | Row | Hand figure | On the schematic | Caught |
|---|---|---|---|---|
| clock_overlap | thd | gross | -21.1 dB at tt (-22.5 at ff, -22.8 at ss) | yes |
| clock_overlap_spur | spur | -16.58 dBc, 20 log tan(pi 3/64) | -16.08 dBc at ff (-16.18 at tt, -16.22 at ss) | yes |
| chb_cap_minus_unit | spur | about -71 dBc | -72.47 dBc at ss (-75.64 at tt, -79.64 at ff) | no, listed |

The fault figures are from the same run, at 15 units. clock_overlap_spur
also takes THD to -59.8 dB at tt, because each channel's SM then closes onto
the other's held output. chb_cap_minus_unit now takes channel B from 18 to
17 units per side. One unit shifts the sampling time constant by the same
87 ps at any Cs, and the patched schematic reads -72.45 dBc at ss (-75.52 at
tt, -79.64 at ff) with the patch applied by hand and `signoff sim
signoff/sha.toml tone --schematic --samples 0` at commit 823cdc3.

Near -100 dB the figures carry ngspice's integration error. On the ff deck
of the short form, reltol 1e-3 (the default, used by every bench) reads
-99.60 dB, 5e-4 reads -110.96 dB and 2.5e-4 reads -110.63 dB, while 2e-3
reads -79.12 dB. The error adds to the distortion, so the rows are judged on
figures that are no better than the circuit.

## Noise

The snr row is measured in two steps on the schematic. The testbench
`xschem/tb/tb_noise_ac.sch` is the configuration of tb_loop with the 50 Ohm
source of the tone benches, and its control block runs `.noise` from 1 kHz
to 100 GHz, far above the loop and the switch poles, four times: the hold
configuration (S2 and SM on, 1 pF load, output OUTP - OUTN) and the sampling
configuration (S1e holds the op-amp in unity gain, S1 on), each with the
closed switches as the kit models them and again with each closed switch
turned off and bridged by a resistor of its on-resistance, taken from the
operating point. In the sampling configuration the output is the charge on
Cs as the hold output it becomes, the bottom plates less the top plates over
beta, with beta measured in hold. `benches/noise_ac.py` sorts the integrated
contributions of the resistor runs into the terms below and keeps flicker
noise apart, because the top-plate storage removes most of it.

The kit gives a fully-on nfet_g5v0d10v5 too little thermal noise, about
three quarters of 4kT/Ron at these biases, and at ff, -40 C, 3.6 V the
nfets of the CMFB switches read negative. ngspice then prints such a
contribution as nan but adds it into the total. With the kit's switches the
thermal total at ss, 125 C with 15 units was 2.99e-8 V^2 (66.22 dB), which
would have passed, so the trap hid 3.4e-9 V^2 (0.47 dB), and the result is
taken from the resistor runs.

| Term (V^2, differential) | Sizing, 27 C | tt, 3.3 V, 27 C | Sizing, 125 C | ss, 3.0 V, 125 C |
|---|---|---|---|---|
| switches while sampling (2kT/Cs in the sizing; source, S1, S1e) | 3.55e-09 | 1.45e-09 | 4.71e-09 | 1.65e-09 |
| OTA, sampled on the top plate | 6.88e-09 | 5.73e-09 | 9.65e-09 | 6.98e-09 |
| OTA, hold phase | 8.82e-09 | 8.98e-09 | 1.24e-08 | 1.25e-08 |
| S2 in hold | 4.83e-09 | 2.84e-09 | 5.56e-09 | 4.58e-09 |
| SM in hold | 4.69e-09 | 3.26e-09 | 5.83e-09 | 4.90e-09 |
| CMFB, both phases | | 0.19e-09 | | 0.26e-09 |
| thermal total | 2.88e-08 | 2.25e-08 | 3.82e-08 | 3.09e-08 |
| SNR from the thermal total (dB) | 66.38 | 67.46 | 65.15 | 66.07 |
| flicker from 1 kHz, not counted | | 4.10e-09 | | 4.62e-09 |

The figures are those of Cs = 18 units. The switches give less than 2kT/Cs
while sampling, because the op-amp's output resistance is part of the
tracking network and its noise is counted with the op-amp. At ff, -40 C,
3.6 V the thermal total is 1.72e-08 V^2 (68.62 dB).

S2 and SM reach OUT through the loop and the load. Within the loop's
bandwidth the op-amp holds the bottom plate still, so the noise of S2
appears whole on the op-amp output and passes through SM into the load,
whereas SM alone would give kT/C_L per side with the op-amp output held and
kT C_x/(C_L (C_x + C_L)) with it free, C_x being the rest of the output
load. The sizing report takes both in a half circuit of the op-amp output,
the bottom plate and OUT (*Sizing of the SHA*, section Noise and Cs). With
the bench's on-resistances at ss, 125 C (409 Ohm for S2 and 327 Ohm for SM)
it gives 4.16e-09 and 5.16e-09 V^2 at 15 units against 4.53e-09 and
4.87e-09 V^2 on the bench, so the sum agrees within 1 %. With the worst
resistances of the report, which are those at -40 C, it reads 20 % high. By
the same half circuit a narrower or wider SM moves noise between the two
terms and barely changes their sum (9.36e-09 V^2 at 400 Ohm, 9.12e-09 V^2 at
25 Ohm), and only a wider S2 lowers it. S2 is therefore no minor term. It
gives 4.58e-09 V^2, 15 % of the 3.14e-08 V^2 that 66 dB allows, and SM gives
4.90e-09 V^2 (0.45 kT/C_L per side).

Cs was chosen on the candidates below. The snr is that of the thermal total
(`signoff sim signoff/sha.toml noise_ac --schematic --corner ss --samples
0`). The other columns are the worst over every corner and vertex of the
extracted-device estimate (`python3 sizing/estimate.py`, then `signoff sim
signoff/sha.toml loop loop_sample hold_step step --schematic --samples 0 -D
netlists=build/estimate/netlist -j 3` and the same for tone), whose array
takes the squarest shape of both sides' units (5 x 6 for 15 units, 2 x 17
for 17). The lines that a candidate must keep on the estimate are settling
and settling_hold_step at most 14 ns, pm and pm_sample at least 63 deg,
current at most 2.85 mA and dc_gain at least 70 dB. dc_gain reads 91.15 to
91.21 dB at worst (ff, 125 C, 3.0 V) for every candidate. S2 and SM 1.5x
are tgate_s2 of wn 30 um, wp 60 um, nf 6 and tgate_sm of wn 37.5 um, wp
75 um, nf 6.

| Cs (units) | S2, SM | snr, thermal (dB) | settling (ns) | settling_hold_step (ns) | pm (deg) | pm_sample (deg) | current (mA) |
|---|---|---|---|---|---|---|---|
| 15 | as drawn | 65.75 | 11.78 | 12.39 | 70.60 | 64.55 | 2.740 |
| 17 | as drawn | 65.98 | 11.89 | 12.41 | 69.57 | 67.04 | 2.740 |
| 18 | as drawn | 66.07 (record 66.16) | 11.94 | 11.68 | 70.38 | 68.94 | 2.740 |
| 19 | as drawn | 66.16 | 12.08 | 12.07 | 69.29 | 69.64 | 2.740 |
| 21 | as drawn | 66.31 | 12.25 | 11.55 | 70.11 | 72.34 | 2.740 |
| 23 | as drawn | 66.43 | 12.42 | 11.44 | 68.92 | 73.87 | 2.740 |
| 18 | both 1.5x | 66.27 | 12.66 | 12.21 | 73.10 | 68.08 | 2.751 |
| 17 | S2 1.5x | 66.30 | 12.32 | 13.85 | 74.23 | 66.82 | 2.745 |

For every candidate pm is lowest at ss, -40 C, 3.0 V, pm_sample at ff,
-40 C, 3.0 V and the current highest at ff, whereas settling and
settling_hold_step take their worst at different vertices from one
candidate to the next; those figures count from P2's 50 % point, not from
the CLK edge. The design takes 18 units with S2 and SM as drawn, the
smallest Cs that meets 66 dB in the thermal total with every line kept.
17 units miss by 0.02 dB. Widening both switches by 1.5x at 18 units buys
0.20 dB for 0.72 ns of settling, and widening S2 alone lets 17 units reach
66.30 dB but takes settling_hold_step to 13.85 ns, within 0.15 ns of its
line, so neither is taken. The budget's own tracking row fails from 23 units,
where sampling takes 48.8 ns to settle to 1/4096 against the 47 ns phase.

The testbench `xschem/tb/tb_noise.sch` is the tone testbench with 25 cycles
in 512 samples (0.9766 MHz) and a trrandom source in series with the
differential input. It holds a Gaussian value for 50 ns from 37.5 ns before
each sampling instant, clear of the clock edges, so every sample takes one
independent value whose variance is the corner's thermal total from
tb_noise_ac (white to 10 MHz, 2 x variance x 50 ns in V^2/Hz). trrandom
repeats with signoff's fixed seed, whereas trnoise does not. The deck picks
the variance by its supply (3.6 V ff, 3.0 V ss, 3.3 V tt), so tb_noise_ac
must be rerun and the three values copied whenever the cell changes.
`benches/noise.py` prints snr_db, the tone over every bin but DC, the
fundamental and harmonics 2 to 9, scaled to the whole band, and noise_uv.
With 512 samples the estimate has a spread of 0.28 dB rms over seeds.

| Corner | Variance (V^2) | snr_db | noise_uv |
|---|---|---|---|
| tt, 3.3 V, 27 C | 2.245e-08 | 67.54 | 148.4 |
| ss, 3.0 V, 125 C | 3.086e-08 | 66.16 | 173.9 |
| ff, 3.6 V, -40 C | 1.719e-08 | not measured | |

With 18 units the schematic meets the 66 dB stretch row at 125 C by
0.16 dB in the record and by 0.07 dB in the thermal total, which is less
than the record's spread over seeds, so the row stays listed until the
extracted cell is judged. At 15 units the record read 65.87 dB and the
thermal total 65.75 dB, and the seeds 1, 2 and 3 read 65.87, 65.41 and 65.93 dB (mean 65.74 dB, which is
the figure that the variance gives). At ff, -40 C, 3.6 V the transient
stopped at 15 units with a timestep too small at 575 ns, with bare steps and
with rounded ones, while the same deck with the noise source at 0 V ran. At
18 units it stops in the same way at 375 ns (trouble with node
vvcm#branch), so the ff figure is still missing.

The variances and the terms at 18 units come from `signoff sim
signoff/sha.toml noise_ac --schematic --samples 0 -j 3` at commit df234c9,
and the records from `signoff sim signoff/sha.toml noise --schematic --corner
C --samples 0` at commit 89b2cdc. The run at ss took 311 s with one ngspice
thread. The candidates' estimate runs were made on the tree of commit
b329911 with Cs, S2 and SM set as listed.

## Extracted-device estimate

The schematic netlists carry no junctions and no wiring, so the op-amp is
judged once more before it is drawn. `make estimate` collects every
primitive instance of ota_fcgb, its bias and boosters, the open views,
cmfb_sc and the four switches, draws each one with its generator at the
schematic's sizes and extracts it with `signoff extract`, which matches it
against a schematic of the same call with the generator's dummies. The Cs
array mimarray_cs is drawn whole, with both sides' units in the squarest
array and its dummy ring. `sizing/estimate.py` merges parallel fingers (the
same gate, bulk, length and finger width and the same pair of diffusion
nets), keeps every dummy as extracted, and writes copies of the cell
netlists and testbench decks to `build/estimate/netlist` in which each
primitive instance points at its extraction. `signoff/sha.toml` reads its
netlists through the variable `netlists`, so the same configuration runs
the loop, loop_sample, boost_loop, hold_step, cm_start and step benches and
the tone bench (without mismatch samples) on both sets, and
`sizing/estimate_table.py` prints the worst value of every row of those
benches against its limit and the pass line of the re-tune.

The wiring allowance is added as capacitance to ground on top of each
primitive's own extracted wiring:

| Net class | Allowance |
|---|---|
| every net inside the op-amp, bias, boosters, CMFB and sha_2ch that is not a port | 2 fF |
| summing nodes, op-amp outputs, Cs bottom plates, CMC and OUT | 20 fF |
| each clock line | 50 fF |

The estimate leaves out coupling between nets of different primitives, the
routing between device rings beyond the allowance and the extraction's
high and low capacitance corners (signoff extracts at nominal). It keeps
Magic's over-count of a dummy's diffusion (section Primitives). Its
operating point equals the schematic's (`tests/test_estimate.py` compares
the op-amp's nodes within 1 mV), and the merged netlist of one switch
draws the same on current and off capacitance as the per-finger netlist
within 0.1 %.

`make estimate` at commit 5220da7 gave the table below; a row's worst value is
taken over the three corners and the four vertices of 3.0 to 3.6 V and -40
to 125 C, and over 40 mismatch samples for the _mc rows. The settling
figures here and in the table of steps below count from P2's 50 % point, not
from the CLK edge.

| Row | Limit | Pass line | Schematic | Estimate | Estimate at |
|---|---|---|---|---|---|
| pm_sample | >= 60 deg | >= 63 deg | 72.7 | 64.28 | ff hold=0 temp=-40 vdd=3.0 |
| pm_boost_n | >= 45 deg | >= 50 deg | 76.83 | 73.32 | ss temp=125 vdd=3.6 |
| pm_boost_n_cm | >= 60 deg | the limit | 90.07 | 95.77 | ff temp=-40 vdd=3.0 |
| pm_boost_n_bandwidth | >= 1 | >= 1.05 | 1.076 | 1.279 | ss temp=-40 vdd=3.0 |
| pm_boost_n_pole | <= 1 | <= 0.9 | 0.41 | 0.6367 | ss temp=-40 vdd=3.0 |
| pm_boost_n_sense | >= 0.2 | the limit | 0.4167 | 0.4162 | ss temp=125 vdd=3.0 |
| pm_boost_n_sense_mc | >= 0.2 | the limit | 0.3343 | 0.2864 | tt sample 14 |
| pm_boost_n_sense_mc_worst | >= 0.2 | the limit | 0.3074 | 0.2973 | ff temp=-40 vdd=3.6 sample 14 |
| pm_boost_p | >= 45 deg | >= 50 deg | 61.94 | 51.35 | ss temp=-40 vdd=3.0 |
| pm_boost_p_cm | >= 60 deg | the limit | 94.84 | 95.55 | tt temp=-40 vdd=3.6 |
| pm_boost_p_bandwidth | >= 1 | >= 1.05 | 1.141 | 1.494 | ss temp=-40 vdd=3.0 |
| pm_boost_p_pole | <= 1 | <= 0.9 | 0.4346 | 0.7437 | ss temp=-40 vdd=3.0 |
| pm_boost_p_sense | >= 0.2 | the limit | 0.4638 | 0.4652 | ss temp=-40 vdd=3.6 |
| pm_boost_p_sense_mc | >= 0.2 | the limit | 0.2728 | 0.3341 | tt sample 18 |
| pm_boost_p_sense_mc_worst | >= 0.2 | the limit | 0.2252 | 0.3101 | ff temp=-40 vdd=3.6 sample 14 |
| settling_hold_step | <= 15 ns | <= 14 ns | 12.77 | 12.32 | ss temp=-40 vdd=3.0 |
| settling_cm_start | <= 1 mV | the limit | 0.03951 | 0.06609 | ff temp=125 vdd=3.0 |
| settling_cm_offset | >= -1 and <= 1 mV | the limit | -10.85 | -20.3 | ss temp=125 vdd=3.6 |
| thd_cold | <= -70 dB | the limit | -83.24 | -81.85 | ss temp=-40 vdd=3.0 |
| thd_start | <= -70 dB | the limit | -93.23 | -92.9 | ss start=1 |
| dc_gain | >= 70 dB | the limit | 91.32 | 91.2 | ff temp=125 vdd=3.0 |
| pm | >= 60 deg | >= 63 deg | 76.87 | 70.76 | ss temp=-40 vdd=3.0 |
| settling | <= 15 ns | <= 14 ns | 13.04 | 12.02 | ff temp=125 vdd=3.0 |
| thd | <= -70 dB | the limit | -93.23 | -92.9 | ss |
| spur | <= -60 dBc | the limit | -101.7 | -102.4 | ss |
| current | <= 3 mA | <= 2.85 mA | 2.713 | 2.741 | ff |
| pm_cm | >= 60 deg | the limit | 94.98 | 91.33 | ff |

Every row meets its pass line on the estimate except settling_cm_offset,
which the estimate moves from -10.85 mV to -20.3 mV. The replica of the
sink branch that should close it (*drogue-cells design review*, B15 and E3)
is not in the tree yet. The design review's hand-made estimate
(*drogue-cells design review*, section Review of the layout plan, L6) read
pm_sample 59.87 deg, pm_boost_n_bandwidth 0.956, pm_boost_p 47.55 deg and
settling 15.80 ns at ss and ff. That copy tied the dummies' gates to their
signal nets and was not built by the generators as now drawn; the
difference was not traced further, and the extracted cells of the layout
steps will decide between them.

| Step | Commit | What changed | pm | pm_sample | pm_boost_p | settling_hold_step | settling |
|---|---|---|---|---|---|---|---|
| schematic | 5220da7 | none | 76.87 | 72.70 | 61.94 | 12.77 | 13.04 |
| first estimate | 0591257 | the library as landed, booster rows not yet readable | 70.64 | 64.48 | not read | 12.43 | 11.82 |
| dummy gates on the rails, sense shares through ports | 5220da7 | section Primitives; section Op-amp | 70.76 | 64.28 | 51.35 | 12.32 | 12.02 |

No device was resized in these steps, because no binding pass line was
missed. The estimate settles faster than the schematic although it is
loaded more: its phase margin falls from 77 deg to 71 deg, which brings the
step closer to critical damping, and both boosters' unity-gain frequencies
rise against the main loop's, whose crossover falls with the added load.
One `make estimate` took 23 minutes of wall time and 109 minutes of CPU on
this machine's 8 cores while other runs shared them. It is not part of CI.

## Run time

The times are those of one ngspice thread on this machine, with the deck
that signoff writes for the schematic. About 3.5 s of each is ngspice
reading the kit's models.

| Bench | Run | Time | Budget (*drogue-cells architecture*, Run time) |
|---|---|---|---|
| step | two runs of 1.26 and 1.31 us, tt, -40 C, 3.0 V | 16.8 s | 15 s |
| 1 us of sha_2ch, clocked | tt, -40 C, 3.0 V, 5 ns step limit | 11.9 s (8.7 s transient) | none |
| 1 us of sha_2ch, clocked | tt, -40 C, 3.0 V, 1 ns step limit | 14.5 s (11.7 s transient) | none |
| clock | 200 ns of clkgen_nol with its loads, tt | 13.7 to 15.8 s | none |
| tone | 3.8 us, ff | 55.6 s (51.8 s transient) | 60 s |
| tone256 | 13.45 us, tt | 208.5 s of CPU (5.0 min wall on a loaded machine) | 240 s |
| noise | 26.2 us of sha_2ch with 512 samples, ss, 125 C, 3.0 V | 351 s | none |

The step bench is 1.8 s over its budget. Two changes have been made to get
there: a 5 ns step limit with forced time points every 0.5 ns over the
judged slot only (19.3 s before, 26.7 s with 1 ns steps throughout), and
sources written by the control block, which saves the reset that a
parameter change needs (2.5 s). What remains is the lead-in of five slots
before the judged holds and the kit's model parsing. The lead-in can
shrink once each corner's settled control voltage is known and set by
`.ic`, which is left for the layout, when those voltages change anyway.

The tone benches keep their budgets, although a clocked microsecond with a
moving input costs more than the step bench's microsecond with a still one
(8106 time points in the 3.8 us tone record, most of them at the clock
edges). CI on a fresh clone at commit aba6a66 took 1071 s on this
machine's 8 cores and 93 min of CPU, which a 2-core machine would need
about 47 min for.

## Commands

| Command | Does |
|---|---|
| `make` | writes the netlists (`make netlist`) and layouts (`make layout`) into build/ and runs sign-off on every configuration; it writes no tracked file |
| `make doc` | rewrites `doc/tgate_ron.md` from the last primitives run, naming that run's configuration and commit |
| `make test` | the unit tests, the guard-ring check on every primitive, the ring cells' own net check and `signoff run` on each configuration; this is what CI runs |
| `make check-rings CELL=name` | the guard-ring enclosure check on one built layout |
| `make sizing` | reruns the device sweeps and the budget |
| `make estimate` | the extracted-device estimate of the op-amp and its benches beside the schematic, into `build/estimate/table.md` |
| `make ota-schematics` | rewrites the OTA schematics from their sizes |
| `make clock-schematics` | rewrites clkgen_nol and its testbench from their sizes |
| `make sha-schematics` | rewrites sha_2ch and sha_bias from their sizes and mimarray_cs from the budget's Cs |

## Tools

Magic, xschem, netgen, ngspice and KLayout with the sky130A kit under
`$PDK_ROOT`, Python 3.11 or newer, GNU make and patch. Sign-off is the
machine's `signoff` command, which the project needs and does not ship.
`signoff run signoff/NAME.toml` judges DRC, LVS, extraction and every row of
the specification, and only its last line SIGNOFF PASS is signed off.
Whatever is not met yet is listed, with its reason and best figure, in
`signoff/pending`, which CI prints.

## Checks

The package in `lib/drogue/` holds only what `package require drogue`
loads. The two layout checks are batch Magic scripts of their own in
`checks/`. Each takes the cell name and its layout from the environment
(CELL, LAYOUT, and SCHEMATIC for the ring cells) and is run by
`make check-rings-all` and `make ring-lvs`.

`checks/check_rings.tcl` flattens a copy of a layout, collects the p+
and n+ tap shapes and the boxes of every transistor, MiM capacitor and
subcell, compresses the coordinates and flood-fills from outside. An NMOS
device or MiM capacitor must sit inside a closed p+ ring and a PMOS device
inside a closed n+ ring in its n-well. It prints one line per device and a
verdict, and exits non-zero on an open ring, a ring of the wrong kind, a
missing or unreadable file or a cell with nothing to check. A ring is judged
by its tap diffusion alone, so a ring whose metal is cut but whose tap is
whole still passes.

A ring cell holds no device, and signoff's LVS refuses such a schematic.
`checks/ring_lvs.tcl` stands in for it: it extracts the ring with
Magic, with the substrate and wells left out so that only the ring's own
tap, li and metal join its pieces, and requires one net with the port B and
no device on either side.

## Results

The on-resistance of tgate_l, the size of the sampling switch S1, is in
`doc/tgate_ron.md`, the mismatch rows of the primitives in
`doc/primitives.md` and the budget of the SHA in `doc/sizing.md`. The
primitives are measured by the xschem testbenches in `xschem/tb/`, which
`make netlist` writes to `build/netlist/tb_NAME.spice` and
`signoff/primitives.toml` names as its decks. The review of the plan and
what covers each finding is in `doc/design_review.rst`.

One channel of the SHA is run in time by testbenches with ideal clocks
(0.5 ns edges, P1e 0.5 ns ahead of P1, a 1 ns gap before P2) and its input
through 50 Ohm per side. `xschem/tb/tb_hold_step.sch` steps OUT by 1 V
differential, once of each sign, and `benches/settle.py` judges each step
against the output 1 us after its hold edge, taken from a second run that
stops the clocks and the input after the falling CLK edge inside the slot
(row settling_hold_step).
`xschem/tb/tb_cm_start.sch` starts the CMFB control node at its operating
point, at 0 V and at vdd, and compares the output common mode at the end of
holds 6 to 8 (row settling_cm_start). cmfb_sc refreshes one of its two Cs'
banks in each phase while the other sits across Cc, so the common mode is
corrected while the channel samples as well as while it holds. The same
testbench prints the settled common mode less VCM (row settling_cm_offset,
within 1 mV), which is not met: the CMFB transfers VREF of ota_bias, which
is no replica of the sinks' bias. Its range, 10.9 mV below to 5.4 mV above
VCM on the schematic (`signoff run signoff/sha.toml`, *drogue-cells design
review*, B15), is that of one channel with this testbench's ideal
phases and ideal 20 uA bias. The whole cell, with its own clock generator,
misses the row too and settles further above VCM at ff; no testbench
measures the whole cell's common mode.
