Design review
=============

The library is proved on ``sha_2ch``, the two-channel flip-around
sample-and-hold amplifier of *A Design of Pipelined Analog-to-Digital
Converter with Multi SHA Structure*. The cell is assembled from the library's
thick-oxide primitives, and its rows are judged on extracted layout at three
corners. The plan, *drogue-cells architecture*, was reviewed before any
design work began, and the findings are recorded in *Design review of the
architecture*, section Findings. Every finding is a case in which the design
as first planned would fail. The tables give its severity, the fix taken (or
the reason for none) and the test or run that covers it. No requirement was
eased to close a finding. A row is open while its covering test belongs to a
later part of the work.

Only the primitive library exists at present. It contains the rule table,
the generators ``drogue::mos``, ``drogue::ring``, ``drogue::tgate``,
``drogue::mirror``, ``drogue::diffpair`` and ``drogue::mimarray``, and their
signed-off cells in the primitives configuration. R1 (for the diff pair) and
R5 (for the switch) are therefore the only findings with a result behind
them.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 24 24 7

   * - Id
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Fault patches made only in the schematic never reach the simulated
       netlist
     - Rows are judged on the extracted layout. A patch to the xschem
       schematic alone (input_pair_half_w, boost_open, chb_cap_minus_unit,
       clock_overlap) changes only the LVS reference, and no row can move.
       ``drogue::diffpair`` also had a single width for both halves.
     - serious
     - Every circuit fault patches the schematic and the layout script
       together and is built with ``build = "make netlist layout"``.
       ``drogue::diffpair`` takes ``-wa`` and ``-wb`` for the two halves.
     - ``tests/test_diffpair.py`` draws a pair with ``-wb`` at half of
       ``-wa`` and finds the halved device (4 um against 8 um) in Magic's
       extracted netlist. The faults boost_open and input_pair_half_w_gain
       patch the OTA schematic, which is all that exists of the OTA so far.
       Their layout halves come with the OTA layout.
     - diff pair in place, open for the OTA layout
   * - R2
     - clock_overlap as first written is a linear error
     - With both channels on the same phases every sample repeats the one
       before it (y[2k+1] = y[2k]). This gives an image of -15.9 dBc in bin
       115 of the 256-point record and leaves the harmonic bins empty. The thd
       row cannot catch it.
     - serious
     - clock_overlap swaps the hold phases, and each channel's S2 and SM then
       close while its S1 and S1e are still on, which gives a gross THD
       error. The in-phase case is kept as clock_overlap_spur against the
       spur row.
     - ``tests/test_fft.py`` (class RepeatedSamples) runs ``benches/fft.py``
       on records whose odd samples repeat the even ones. The spur reads
       -15.87 dBc in the 256-point record and -16.58 dBc in the 64-point
       record, which is 20 log tan(pi M/N) to within 0.001 dB, and a pure
       tone leaves the harmonic bins empty. THD is not unchanged within
       0.1 dB as first expected. The repeat scales bin b by |cos(pi b/N)|,
       so a third harmonic droops more than the fundamental and THD falls by
       0.92 dB (0.78 dB at 64 points), although no harmonic is added. On
       the schematic clock_overlap reads thd -21.1 dB at tt (-22.5 dB at ff,
       -22.8 dB at ss) and clock_overlap_spur reads spur -16.08 dBc at ff
       (-16.18 dBc at tt, -16.22 dBc at ss), so both are caught.
     - post script case met, both faults caught on the schematic, open for
       the layout halves
   * - R3
     - A tone run costs minutes, not 60 s
     - Stand-in decks with a 0.1 ns step limit took 19.4 s per simulated
       microsecond at 120 devices and 48 s per 200 ns at 565 devices. At that
       rate 52 tone runs of 13 us take hours on 2 cores, beyond the 60-minute
       CI limit and the 30-minute limit of a signoff run.
     - serious
     - A step limit of 1 to 2 ns with the clock edges as breakpoints, merged
       fingers, a short lead-in, the 64-point short form (3 cycles) at every
       corner and for the 40 mismatch samples, the 256-point record at tt
       only, and a written budget per bench run measured on the schematic
       before layout. Dropping the 0.1 ns limit alone saves little (62 s
       against 64 s per 200 ns), because switching edges set the step.
     - The bench times in the README's run-time table (``make test``
       prints only the clock bench's), and the CI wall time. The first SHA benches were timed on
       the schematic (README, section Run time): 1 us of the clocked cell
       costs 8.7 s of transient at a 5 ns step limit with a still input.
       The step run takes 16.8 s against 15 s. A tone run took 55.6 s
       (budget 60 s) and a
       tone256 run 208.5 s of CPU (budget 240 s), and ``signoff run
       signoff/sha.toml`` took 18.9 min on 8 cores with other work running
       (87 min of CPU), and CI on a fresh clone at commit aba6a66 took
       1071 s (93 min of CPU).
     - step 1.8 s over its budget, tone benches within theirs
   * - R4
     - Settling budget counted slew and load wrongly
     - Each side of a fully differential folded cascode slews with
       I_tail/2, so a 0.5 V swing takes 4.3 ns rather than 2.2 ns. The load
       also left out the CMFB capacitors and the off junctions of S1, S2, S1e
       and both merge switches (0.39 fF per um of width), about 2 pF in all.
       At the planned minimum of 0.9 mS settling takes about 20 ns at ss,
       3.0 V, 125 C against the 15 ns row.
     - serious
     - The sizing script budgets slew per side plus linear settling at the
       60 deg floor into the full load. A tail of 0.4 mA and folded branches
       of 0.25 mA give about 12.6 ns.
     - ``tests/test_sizing.py`` holds a case at 0.9 mS, which settles in
       29.4 ns and must report failure, and a case just past the 15 ns row.
       ``sizing/budget.py`` itemises the load (1948 fF per side at ss,
       3.0 V, 125 C with Cs of 15 units) and gives 13.18 ns with a tail of
       0.40 mA and branches of 0.25 mA. If the whole 0.5 V is slewed before
       linear settling starts, the same design takes 16.19 ns, so the step
       bench at the ss vertices on the extracted cell decides. That bench
       comes with the SHA assembly.
     - budget in place, open for the step bench
   * - R5
     - The 50 Ohm input switch breaks the current budget
     - 50 Ohm over the input range at ss, 3.0 V needs 200 to 490 um per
       device, and the switch gates then draw about 0.45 mA instead of
       0.1 mA, and current and settling cannot both close. The 3e-4 lag rule
       ignored that even orders cancel differentially, and the tracking-lag
       THD is -108 dB at 200 Ohm.
     - serious
     - S1 must stay at or below 200 Ohm over VCM +- 0.25 V at 3.0 V, ss,
       -40 C, because cold is the worst case. S2 and SM are sized for
       settling only, the clocks are budgeted at about 0.3 mA and the cell at
       about 2.6 mA.
     - The ``ron_max`` row of ``signoff/primitives.toml`` on ``tgate_l``
       (wn 75 um, wp 150 um, l 0.5 um, 15 fingers) is met in ``signoff run
       signoff/primitives.toml`` with a worst extracted figure of 175.19 Ohm
       at ss, 3.0 V, -40 C. ``tests/test_ron_hand.py`` compares the
       testbench ``xschem/tb/tb_ron.sch`` at tt, 1.65 V with a hand
       calculation from the kit's model card and must agree within 20 %.
       The sizing report gives 1.48 pF of switch gates in both channels and
       0.106 mA of clock current at ff, 3.6 V (drivers estimated as much
       again), and 2.51 mA for the cell. On the schematic of sha_2ch the
       tone bench reads idd_ma 2.713 mA at ff (current_clock 0.158 mA at ff,
       125 C, 3.6 V) and thd -93.41 dB at ss. The statement that even orders
       cancel differentially was wrong for S1's lag (C2 of the clocking
       review): see the cold tracking case in the section on the tone
       benches below.
     - switch, current and THD met on the schematic, open for the layout
   * - R6
     - No release can be cut while a fault miss is listed
     - ``signoff run --release`` allows nothing open, and a fault has no
       out-of-reach form. chb_cap_minus_unit is expected to stay uncaught,
       because the flip-around gain is first-order independent of Cs. The
       spur is about -107 dBc through the gain and about -71 dBc through the
       sampling time constant, against the -60 dBc row.
     - serious
     - None in the circuit, which is not weakened to catch the fault. The
       miss stays listed with its calculation, a simulated figure and three
       recorded attempts, and is reported to the requester.
     - The fault run of chb_cap_minus_unit with the SHA faults, and
       ``signoff run --release`` on the first release candidate. On the
       schematic the fault reads -72.47 dBc at ss, -75.64 dBc at tt and
       -79.64 dBc at ff against the -71 dBc hand figure, so spur does not
       catch it, and it is listed in ``signoff/pending``. One attempt is
       recorded (this run).
     - fault listed as expected, release blocked
   * - R7
     - The model row hides a 150 ps timing limit
     - At 1.0156 MHz and 0.5 V peak, 1 LSB is 153 ps of sampling time. The
       cell samples about 1 ns after the CLK edge and tracking adds about
       0.1 ns, so a model that samples at the CLK edge misses by several LSB.
     - serious
     - The Verilog-A model carries a sampling delay, a tracking time
       constant, a gain and an offset per channel, fitted from the extracted
       tt tone run.
     - The model bench at tt and a unit case with 0.3 ns of delay error that
       must fail, both with the Verilog-A model.
     - open
   * - R8
     - Work units too large for three hours
     - One unit held the OTA, clock generator, switches, arrays and the
       whole SHA layout with every row, fault and crossing. ``make full``
       with 200 samples of a 2048-point record would take about 120
       core-hours.
     - serious
     - The layout work is split into OTA and CMFB, clock generator and
       switches, SHA assembly, and faults with crossings. ``make full`` runs
       the 2048-point record at tt and 200 mismatch samples of the
       short-form tone.
     - The order of work in *drogue-cells architecture*, section Order of
       work, and the recorded wall time of each unit of work.
     - in force
   * - R9
     - The noise budget left out the OTA noise frozen during sampling
     - While S1e holds the OTA in unity gain its noise is sampled on the top
       plate and reaches the output multiplied by 1/beta^2. With Cs = 1 pF
       the total is about 3.6e-8 V^2, or 65.4 dB at 27 C and 64.1 dB at
       125 C, below the 66 dB snr row. The kit's negative thermal noise for a
       fully-on nfet_g5v0d10v5 would make ``.noise`` read low and hide the
       miss.
     - stretch (snr)
     - The term is in the budget, the row stays listed if it is missed, and
       ``.noise`` is checked against the hand figure before trnoise sources
       are sized from it. The choice of Cs is revised by case 2 below.
     - ``sizing/budget.py`` computes all three terms with the noise factor
       of each device from the kit's drain noise. With 8 units the SNR is
       65.5 dB at 27 C and 64.1 dB at 125 C, and 15 units give 66.2 dB at
       125 C. Flicker noise is left out, and the input device's 1/f corner
       is about 6 MHz at 125 C, so the 0.2 dB of margin is thin. The noise
       bench at ss, 125 C against the hand figure comes later.
     - budget in place, open for the noise bench

Cases from the second review of the plan
----------------------------------------

A second review of the plan found three further cases by reading alone.
Cases 1 and 3 have not been simulated yet. Case 2 is settled by the sizing
script.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 24 24 7

   * - Case
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Settling judged against the slot-end value lets a slow tail pass
     - A hold lasts about 48 ns, and the only final value in the record is
       the one at its end. A gain-boost tail of 0.8 mV with a 100 ns time
       constant leaves 0.69 mV at 15 ns, 2.8 times the 0.244 mV limit
       (1 V/4096). Because 0.50 mV still remains at 48 ns, the bench sees
       only 0.19 mV and reports the step as settled. The thd, spur, dc_gain
       and model rows do not see a linear tail that is equal in both
       channels.
     - binding (settling)
     - For each channel a step run stops CLK after the hold edge for about
       1 us. The final value is taken there, and the same 1 V/4096 limit is
       applied from the hold edge. At 125 C the leakage of the off switches
       moves that final value (1 nA into 1 pF is 1 mV per us), so the run
       must hold the output with its switches as in the hold phase and the
       drift must be measured before the row is trusted.
     - The row settling on the step bench of ``sha_2ch``: each run stops
       CLK after the falling edge inside the judged slot, and the final
       value is the output 1 us after the hold edge in the same run, which
       shares every edge with the running cell up to the read edge. Met on
       the schematic at every corner and vertex, worst 13.10 ns at ss,
       -40 C, 3.0 V. The drift over the last 0.5 us reads 0.0 uV, because
       the schematic carries no junction areas (N7 below).
     - met on the schematic, open for the layout
   * - 2
     - Cs held at 1 pF misses the snr row to avoid a settling cost that does
       not exist
     - With Cin = 0.2 pF, Cs of 1 pF gives beta = 0.83 and (1 - beta) Cs =
       0.167 pF, while 1.6 pF gives beta = 0.89 and 0.178 pF. The 1.9 pF
       load grows by only 0.01 pF and load/beta falls from 2.28 pF to
       2.15 pF, so hold settling becomes about 6 % faster at the same gm and
       current. Sampling slows to about 1.1 ns, which is harmless in a 50 ns
       slot.
     - stretch (snr)
     - The sizing script sizes Cs from the 66 dB row at 125 C before layout,
       with all three noise terms recomputed, and then rechecks hold
       settling, phase margin and S1 tracking with that Cs. Cs comes in
       whole 125 fF units (13 units give 1.625 pF), and the hold-phase noise
       grows as load/beta falls, so the margin at 125 C may be small.
     - ``doc/sizing.md`` takes Cs = 15 units of 7.9 um (1944 fF per side),
       the smallest whole number of units that meets 66 dB at 125 C
       (66.2 dB). Hold settling stays at 13.18 ns with the same 0.40 mA
       tail, and the loop bench runs with that Cs. The noise bench comes
       later.
     - fixed in the budget, open for the noise bench
   * - 3
     - The psrr row runs on matched devices only
     - A fully differential circuit with matched devices rejects supply
       ripple by symmetry, and the nominal bench reads far above the limit. A
       mismatch conversion of 0.2 % gives 54 dB, below the 60 dB row.
     - stretch (psrr)
     - The locked row is kept. A project row runs the psrr bench on 40
       fixed-seed mismatch samples at tt and judges the worst value against
       the same 60 dB, and the figure is printed in the datasheet.
     - That row, which comes with the psrr bench.
     - not built yet, open

Points found while building
---------------------------

These were found while the primitives, the budget and the op-amp were
built. Each figure comes from the schematic or the extracted primitive named
in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 24 12

   * - Id
     - Case
     - Fix or reason for none
     - Covered by
     - Status
   * - B1
     - The phase margin of the hold loop leans on the 1 pF load behind the
       merge switch SM, whose resistance hides it at high frequency and adds
       phase lead. With 10 fF in its place the probe reads 52.1 deg. In the
       sampling phase the OTA runs in unity gain without that load, and no
       row looks at it.
     - The project's row pm_sample runs the loop bench in the sampling
       phase (S1e and S1 on, S2 and SM open, no load) at every corner and
       vertex. On the schematic its worst margin is 72.7 deg at ff, -40 C,
       3.0 V (``signoff run signoff/sha.toml`` with B10 and B13 merged).
       The hold-step bench of B12 shows both phases settling on one channel.
     - ``pm_sample`` in ``signoff/sha.toml``, then the step bench
     - met on the schematic
   * - B2
     - The settling budget meets 15 ns (13.18 ns) only when slewing stops
       once the error falls within the input pair's linear range. Slewing
       the whole 0.5 V first gives 16.19 ns, which would need about
       0.52 mA of tail and 3.1 mA for the cell.
     - The step bench on the extracted cell decides, and the tail is sized
       again if it misses.
     - The step bench at the ss vertices.
     - open
   * - B3
     - With the 10 fF loads the probe's 52.1 deg would give 16 % overshoot
       in a two-pole loop, and the closed-loop step overshoots 6.4 %. The
       test that ties overshoot to the margin within 20 deg therefore fails
       there. The loop with the gain-boost doublets and the Cs network is
       probably not two-pole, which is not shown yet. With the real loads
       (71.7 to 78.7 deg) the step does not overshoot, as expected.
     - Kept as a listed miss in ``tests/test_loop.py`` until B10. The
       hold-load case of the same test passes. The test runs on the
       testbench's own netlist, whose devices carry diffusion areas, and
       read 48.8 deg, 19 % and 9.3 % there. Since B10 it reads 51.3 deg,
       16.9 % and 9.3 %, 7.6 % apart against the 8.0 % it allows, so the
       case passes by a small margin and the gap is still not explained.
     - ``tests/test_loop.py``
     - passes narrowly
   * - B4
     - The loop bench's feedback factor at 1 kHz reads 0.70 to 0.75,
       against 0.859 in the budget, because the folding node swings about
       11 times the input there and multiplies the input pair's gate-drain
       capacitance. dc_gain is the loop gain divided by that factor.
     - The open-loop gain with the same DC paths agrees within 2 dB (it is
       read at 10 Hz, below the open-loop pole near 1.2 kHz).
     - ``tests/test_loop.py``
     - in force
   * - B5
     - The unboosted gain is lower than the plan's 60 to 70 dB. With
       boost_n's output cut off the worst dc_gain is 66.92 dB, and with
       boost_p's 48 to 55 dB were read on the first design.
     - None needed. boost_open is caught by dc_gain.
     - The boost_open fault run.
     - in force
   * - B6
     - The nominal split ratio of mimarray_m is -0.024 % at tt and -0.028 %
       at ff, against the project's own limit of +-0.027 %. The two
       capacitors' plates see about 0.06 fF of different wiring coupling.
     - Four layouts were tried (whole columns per capacitor gave -0.132 %
       and a plain checkerboard -0.319 %). The fifth found the cause: in a
       channel holding one column's met3 tracks and the next column's met4
       tracks, the second-nearest pairs couple capacitor 2's plates
       0.0765 fF more than capacitor 1's, whatever the track order.
       Neighbouring columns are now mirror images, so each channel holds
       one metal, and the ratio reads +0.0058 % to +0.0077 %.
     - ``mimarray_m_ratio`` in ``signoff/primitives.toml``
     - fixed
   * - B7
     - A random draw of 72 legal generator calls drew 10 unclean cells. At a
       gate length of an odd number of 5 nm steps, a dummy's poly contact
       was centred on the gate and its two edges were rounded on their own,
       so it came out 0.165 or 0.175 um wide. Its li patch sat exactly at
       li.6's minimum area, and a 0.165 um contact held no licon in the GDS,
       so the dummy's gate floated (an extra pfet in LVS). Ring contact
       strips, the MiM array's via1 strips and its centred vias had the same
       half-step rounding at odd ring widths.
     - Every centred piece snaps its low edge first and adds its size
       (``drogue::span``). The dummy's li patch reaches 0.08 um away from
       the diffusion, 0.0825 um2 against 0.0561 um2.
     - The ten calls as the cells odd_* in ``signoff/primitives.toml``, and
       ``OddSteps`` in ``tests/test_generators.py`` (every contact of every
       generator at odd steps is one contact wide).
     - fixed
   * - B8
     - The kit's GDS output grows thick oxide by 0.185 um and widens a
       piece narrower than 0.84 um about its middle. A p+ ring side narrower
       than 0.47 um, or an nfet row with a narrow finger, is such a piece,
       and at an odd number of steps its HVI edges fall on a half step
       (x.1b). Magic 8.3.629 keeps a mask hint set by ``property`` for the
       session only and saves it as an empty string.
     - Each p+ ring, and an nfet row drawn without a ring, carries an HVI
       mask hint that covers all the thick oxide the GDS output would draw,
       on the grid. ``drogue::write`` saves the cell and writes the hint
       back into the file. A cell saved with plain ``save`` loses the hint,
       which the README states.
     - odd_tgate and odd_mirror_inter_n in ``signoff/primitives.toml``
       (DRC), and the hint test in ``tests/test_generators.py``.
     - fixed; plain ``save`` remains a weakness
   * - B9
     - A name in use was painted over: a cell placed in a parent could not
       be deleted, so the next generator drew into it and returned without
       an error. ``-w 010`` was read as octal (8 um) and ``-w 08`` ended in
       a raw Tcl error.
     - A name in use is refused unless ``-replace 1`` is given, and a
       placed cell is refused even then, before anything is drawn. Sizes
       and box corners are read as decimals.
     - ``Names`` in ``tests/test_generators.py``
     - fixed
   * - B10
     - A flip-around hold channel on these schematics settled a held 1 V
       step in 34 ns at ss, 3.0 V, -40 C against the 15 ns row. The error
       rang at about 105 MHz and followed the common mode of boost_n's
       outputs. Each booster's common-mode loop had two poles, at the load
       diode and at the outputs. Broken at its sense input, boost_n's loop
       read 13.4 deg at 95 MHz (ss, -40 C), 14.2 deg at tt, 18.1 deg at ss,
       125 C and 14.5 deg at ff, -40 C, and boost_p's about 27 deg
       everywhere. The main loop bench probes only the main outputs and
       closes the main common mode ideally, so it read 74 and 83 deg while
       these loops rang. The booster testbench read worst margins of
       11.9 deg (boost_n) and 26.0 deg (boost_p), and boost_n's unity-gain
       frequency was 0.98 times the main loop's at ss, -40 C, 3.0 V, below
       Bult and Geelen's lower bound.
     - Each sensed output drives two sense pairs whose output-side halves
       drain into OUTP and OUTN alike, so the pairs return the common mode
       only and the loop has one pole, at the outputs. The reference halves
       drain to the rail, and the load diode takes a fixed current from VBN
       (VBP) cascoded by VCN (VCP), drawn in boost_n as one sink finger so
       that it tracks the folding current. The sense tails carry 20 uA,
       because at 10 uA boost_p's pairs reached 0.12 of their tail on 40
       mismatch samples. The boosters' cascodes are 0.5 um long, boost_n's
       input pair is twice as wide and boost_p runs 20 % more tail current,
       which places both above the main loop's bandwidth. The change
       proposed with the issue drew each output-side device as a pair of
       single fingers, which ``drogue::diffpair`` does not draw. Its 2 um
       long reference tracks the folding current poorly, and with it the
       present pairs reached 0.20 of their tail at ss, -40 C, 3.6 V. With
       the CMFB of B13 merged, ``signoff run signoff/sha.toml`` reads worst
       margins of 94.9 deg (boost_n) and 94.9 deg (boost_p) in common mode
       and 74.9 and 61.9 deg in differential mode, and dc_gain falls from
       97.1 to 89.8 dB. One channel's OTA draws 1.250 mA instead of
       1.169 mA at tt (operating point of the loop testbench). The sense
       rows judged the corners and the mismatch apart. Together, 40 samples
       at ff, -40 C, 3.6 V put one half of a boost_n sense pair at 0.117 of
       its tail (3 samples below 0.2). Most of that spread came from the
       load diode's reference, a single 4.5/1 um sink finger, and the
       nominal share moved with VDD because the 2 um loads see the supply
       across them while the diode does not. boost_n's reference is now two
       sink fingers (about 19 uA) and its loads and diode are 4 um long
       (loads 60/4 um, diode 36.4/4 um), so the worst nominal share is
       0.42 (ss, 125 C, 3.0 V) and the worst sample at ff, -40 C,
       3.6 V reads 0.273 (``signoff sim signoff/sha.toml boost_loop
       --schematic --corner ff --samples 40 --at temp=-40 --at vdd=3.6``).
       boost_p reads 0.243 there and is unchanged. boost_n draws 135 uA
       instead of 126 uA at tt, and the longer loads' drain capacitance
       lowers its worst unity-gain frequency to 1.07 times the main loop's
       (ss, -40 C, 3.0 V). ``signoff run signoff/sha.toml`` then reads
       90.1 deg (boost_n) in common mode, 76.8 deg in differential mode and
       a worst dc_gain of 91.3 dB.
     - The rows pm_boost_n, pm_boost_p and their _cm, _bandwidth, _pole,
       _sense and _sense_mc rows in ``signoff/sha.toml``, on the testbench
       ``xschem/tb/tb_boost_loop.sch`` with ``ota_fcgb_open``, and then the
       step bench for the held step.
     - met on the schematic
   * - B11
     - With the new boosters the closed-loop step of ``tests/test_loop.py``
       stopped 1.2 ps into the transient (timestep too small), where the
       loop testbench feeds CMC from its ideal sense source through 1 GH.
       The boost_n proposed with the issue stops the same way, and the old
       boosters did not. With 1 GOhm in place of the inductor the run
       completes, and at tt every probed loop stays below -22 dB above
       3 GHz, so the stop is taken as numerical.
     - The step run puts 1 GOhm in place of that inductor, as the test did
       before the testbench was converted. The AC benches keep the
       inductor, which is open at 1 kHz.
     - ``tests/test_loop.py``
     - in force
   * - B12
     - The hold-step testbench ``xschem/tb/tb_hold_step.sch`` runs one
       channel (ota_fcgb, cmfb_sc, both Cs arrays, S1, S1e, S2, SM and
       1 pF per output) with ideal clocks and steps OUT by 1 V differential,
       once of each sign. Each step is judged against the output 1 us after
       its hold edge, from a second run that stops the clocks and the input
       after the falling CLK edge inside the slot. On the schematic it reads
       34.5 ns at ss, 3.0 V, -40 C, 33.8 ns at tt, 3.0 V, -40 C, 23.9 ns at
       ff, 3.0 V, -40 C, 17.9 ns at ss, 3.6 V, -40 C and 13.3 ns at tt,
       3.6 V, -40 C, against 15 ns. The other seven vertices read 8.3 to
       9.1 ns. The output rings near 100 MHz, which is row B10
       (the booster common-mode loops). The stopped output drifts by at most 0.1 uV
       over the last 0.5 us at every vertex, but the schematic netlists carry
       no junction areas, so the extracted cell must show the drift again.
     - The boosters of B10 and the CMFB of B13. With both merged,
       ``signoff run signoff/sha.toml`` reads 12.8 ns at ss, 3.0 V, -40 C,
       11.9 ns at tt, 3.0 V, -40 C and 10.8 ns at ff, 3.0 V, -40 C, and
       6.8 to 9.2 ns at the other vertices. The
       bench needs a step limit of 0.25 ns, because at 1 ns the settling
       time moved by up to 0.8 ns and the final value by 40 uV. One run at
       one vertex takes 8.6 s. The row is named settling_hold_step because
       ``signoff lock`` refuses a pending row that is not on the locked
       list, and sha:spec:settling* covers it.
     - ``settling_hold_step`` in ``signoff/sha.toml`` (``signoff sim
       signoff/sha.toml hold_step --schematic``), and
       ``tests/test_hold_step.py``, where a one-pole stand-in for ota_fcgb
       with tau of 1.5 and 2.5 ns reads 13.4 and 21.9 ns against 12.6 and
       21.0 ns by hand
     - met on the schematic
   * - B13
     - Started with CMC at 0 V or at vdd, the output common mode was still
       188 to 351 mV from its settled value at the end of holds 6 to 8, and
       three vertices (ss, 3.0 V, -40 C and ss, 125 C at both supplies)
       aborted with a time step too small at a P2 edge. Cs' (53 fF) corrected
       0.41 of the error against Cc (76 fF), and only in hold. While the
       channel samples, S1e ties the output common mode to the op-amp's input
       common mode, which then follows CMC alone, so the summing nodes stayed
       below -0.3 V for four to five holds and reached -0.99 V at 125 C,
       3.6 V.
     - cmfb_sc has two Cs' banks. Each is refreshed to VREF - VCM in one
       phase and sits across Cc in the other, so the loop is corrected in
       both phases. Cc is 25.2 fF and each bank 91.1 fF, which corrects 0.78
       of the error per phase, and the switches are wn 4 um and wp 8 um,
       because with 1 um and 2 um the switch resistance in series with the
       larger Cs' slowed the hold settling by 1.5 ns. From either rail the
       common mode is within 1 mV of its settled value from hold 5 at every
       vertex (1.1 to 1.9 mV at hold 4 after a start at vdd), so the tone
       bench budgets a lead-in of 6 periods (600 ns). The summing nodes
       still reach -0.55 to -0.98 V in the first hold and -0.45 to -0.57 V
       in the second, and stay positive from the third. The hold load of
       the CMFB is 116 fF per side against 129 fF, and the output carries
       91 fF more while the channel samples. On the hold step with today's
       boosters, ss, 3.0 V, -40 C reads 34.5 ns as before, while 125 C at
       3.0 V moves from 8.4 to 9.1 ns to 10.2 to 11.2 ns, because the
       booster ringing leaves OUT on the edge of the 1/4096 band. With the
       booster change the new CMFB reads 12.78 ns against 12.79 ns, better
       at ten vertices and up to 0.57 ns worse at ff, 3.0 V, -40 C. The
       loop rows move from 71.7 to 73.1 deg (pm), 84.2 to 87.0 deg (pm_cm),
       71.2 to 71.0 deg (pm_sample) and 97.11 to 97.10 dB (dc_gain).
     - ``settling_cm_start`` in ``signoff/sha.toml``, the worst distance
       from the settled common mode at the end of holds 6 to 8 after
       starts at 0 V and vdd, at most 0.044 mV (``signoff sim
       signoff/sha.toml cm_start --schematic``)
     - met on the schematic
   * - B14
     - With the booster change, the op-amp output settles in 8.6 ns at ss,
       3.0 V, -40 C and OUT in 12.7 ns. The gap appears only at 3.0 V and
       -40 C (7.9 against 11.5 ns at tt, 7.4 against 10.2 ns at ff). The
       on-resistance of SM there runs from 185 Ohm at VCM - 0.25 V to
       518 Ohm at VCM + 0.25 V, so the two outputs see time constants of
       about 0.2 and 0.55 ns into 1 pF. The output common mode rises 22 mV
       while the outputs slew, falls 4.5 mV below its final value by 15 ns
       and recovers over about 30 ns, and through the two time constants it
       leaves up to 0.6 mV of differential error on OUT 9 ns after the
       edge. With a linear 350 Ohm merge switch OUT settles 0.4 ns after the
       op-amp output, and 0.7 ns with 520 Ohm, so the plain RC costs less
       than 1 ns.
     - None yet. The worst vertex with the booster change (12.8 ns) leaves
       2.2 ns, more than the 1.5 ns that the budget keeps for extraction. If
       extraction needs more, SM with wp 100 um (wn 25 um) runs from 185 to
       312 Ohm and brings every vertex to 9.6 ns or less (7.2 to 7.4 ns at
       3.0 V, -40 C) for 50 um more PMOS gate per merge switch.
     - ``settling_hold_step`` on the extracted cell
     - open
   * - B15
     - On one channel with the start-up bench's ideal phases (0.5 ns
       edges) and ideal 20 uA bias, the output common mode settles 7.3 mV
       below to 8.0 mV above VCM
       (``cm_offset_mv`` of the start-up bench, before the CMFB change 7.7
       mV below to 7.2 mV above), so the start-up is judged against the
       settled common mode and not against VCM. With the boosters of B10 as
       well it reads 10.9 mV below (ss, 125 C, 3.6 V) to 5.4 mV above
       (ff, -40 C, 3.6 V) in ``signoff run signoff/sha.toml`` after the
       merge of both changes. The switched-capacitor CMFB
       sets CMC - VOCM to VREF - VCM exactly, so the offset is the
       difference between the gate voltage that the sinks need and VREF of
       ota_bias, whose PMOS mirror and diode sit at other drain voltages.
       The whole cell, with its own clock generator, misses the row too and
       settles further above VCM at ff.
     - None in cmfb_sc, which can only transfer VREF. A replica of the sink
       with matched drain voltages in ota_bias would remove it.
     - The project's row ``settling_cm_offset`` (within 1 mV of VCM), listed
       as unmet
     - open
   * - B16
     - The output swing. The issue that asked for the booster rows reported
       that at ss, 3.0 V, 125 C with 0.5 V per side the PMOS cascode leaves
       saturation (Vds 0.223 V against Vdsat 0.267 V), and that at the
       specification's 0.25 V per side its worst margin is 218 mV. These
       figures were not simulated again here, and the boosters and the CMFB
       have changed since.
     - None needed for the specification's 1 Vpp differential input, which
       is 0.25 V per side.
     - ``settling_hold_step``, whose 1 V differential steps take each
       output 0.25 V either side of VCM at every corner and vertex. No row
       measures the cascodes' saturation margin itself. After B10 and B13,
       operating points at +-0.25 V per side over the 12 vertices give the
       main PMOS cascode 272.5 mV of Vds - Vdsat at worst (ss, 125 C, 3.0 V)
       and the main sinks 194.7 mV (ss, -40 C, 3.0 V), from copies of the
       loop decks (review of the change, below).
     - note

Review of the booster and CMFB change
-------------------------------------

The booster common-mode sense of B10 and the two-bank CMFB of B13 depart
from the plan, which gives one Cs' refreshed while the channel samples. The
change was reviewed after it was built, by simulation on the schematic,
against the plan and the issue that asked for it. Figures come from
``signoff sim signoff/sha.toml BENCH --schematic`` at the named vertex or
from one-thread ngspice runs of copies of its decks. Nothing was run on
extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - V1
     - At ss, 125 C, 3.6 V with CMC started at vdd, the summing node INP
       falls to -0.980 V and INN to -0.872 V in the first hold, and is back
       to 0.165 V in the second. S1e's NMOS then conducts in hold and its
       n+ junction is forward biased, which the schematic netlists, with no
       junction areas, do not show.
     - risk
     - A power-up reset that holds CMC and the Cs' top plates at VREF, so
       that the first holds do not start from a rail.
     - A project row on the summing nodes' minimum in ``tb_cm_start``
       (at least -0.3 V), judged on the extracted cell. Not written yet.
   * - V2
     - The settled output common mode of one channel with the bench's ideal
       phases and ideal bias is 10.85 mV below VCM at ss, 125 C, 3.6 V,
       against the 1 mV that the issue asked for; the start-up row judges
       against the settled common mode instead. The whole cell, with its own
       clock generator, misses the row too and settles further above VCM at
       ff.
     - blocks ``settling_cm_offset``
     - VREF from a replica of the sink branch with matched drain voltages
       (B15).
     - ``settling_cm_offset``, listed as unmet
   * - V3
     - The boosters' load-diode references have the thinnest saturation
       margin in the op-amp: 69.1 mV of Vds - Vdsat for boost_p's x16 and
       95.4 mV for boost_n's x16, both at ff, -40 C, 3.0 V, with the outputs
       at +-0.25 V and 0 V per side. Mismatch was not applied.
     - risk
     - A longer x16 or a lower Vdsat, or a row on that margin beside the
       ``*_sense`` rows in ``tb_boost_loop``.
     - None yet.
   * - V4
     - OUT moves about 4 % of the held value after the merge switch opens:
       -20.03 mV on a -0.5 V sample and +20.14 mV on +0.5 V at ss, -40 C,
       3.0 V. With cmfb_sc's switches ideal it is -19.54 and +19.30 mV, so
       the change adds 0.5 to 0.8 mV and the rest comes from SM and S2
       turning off.
     - note
     - The next stage and the tone bench read OUT before P2 falls.
     - A tone-bench check that its read instant precedes the falling P2.
   * - V5
     - No bench measures the whole cell's settled common mode, which with
       its own clock generator lies further above VCM at ff than the
       one-channel bench shows.
     - risk
     - A row on the whole cell.
     - None yet.

The review found no fault in these: the common-mode margin while sampling
(100.4 to 119.3 deg) and pm_sample (72.7 to 79.8 deg) over the three corners
at all four vertices; a 1 % area error on one CMFB bank's Cs' or on Cc moves
the held differential output by 0.5 uV at most, far below the interleaving
spur row; every booster sense half, cascode and load keeps at least 144 mV
of Vds - Vdsat over +-0.25 V per side at the 12 vertices. It did not check a
late complement clock at the CMFB's phase hand-over, supply steps, the sense
shares on mismatch at vertices other than ff, -40 C, 3.6 V, or the noise
term of the second bank loading the outputs while sampling.

Review of the clock generator and the two-channel cell
------------------------------------------------------

The clock generator, the bias cell, the ``sha_2ch`` schematic and the step
testbench were built in one step. Before building, a reviewer who was given
only the issue that asked for them and *drogue-cells architecture* hunted
faults by hand and with small ngspice runs on the kit models (stand-in
decks, macro op-amps, kit transmission gates), without the project's cells.
Its findings are N1 to N7. The rows after them close the cases that the
issue named (the clocking review's C1, C3 and C4, the op-amp review's O3
and O4, case 1 and R3) and add what was found while building (W1 to W4).
Figures come from ``signoff run signoff/sha.toml`` or ``signoff sim
signoff/sha.toml BENCH --schematic`` on the schematic, or from one-thread
ngspice runs of copies of those decks. Nothing was run on extracted
netlists or with mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - N1
     - If S1e closes at the end of the hold while S2 and SM still conduct,
       Cs is shorted across the output that SM drives onto OUT. On the
       reviewer's toy channel a 0.5 ns lead of S1e moved OUT by 57 mV
       differential after SM opened, 0.3 ns by 24 mV.
     - serious
     - P1e rises only after the channel's P2B, sensed through three
       inverters, shows S2 and SM off (clkgen_nol's NOR of hold and
       p2_on).
     - thd_clock_gap measures S2 off to S1e and S1 conducting at 1 %
       conductance as well as the opening gap, worst 1.16 ns at ff,
       -40 C, 3.6 V against 0.5 ns.
   * - N2
     - A comparison that runs past the rising edge ending the hold lets
       the running cell see edges that a stopped-clock reference lacks
       (about 1 LSB per edge on extracted wiring), and settling reads near
       49 ns.
     - serious
     - The final value comes from the same run that is judged, and the
       comparison ends at the read edge, the 50 % point of that rising
       edge. No edge lies between the stop and the read edge.
     - The step testbench and ``tests/test_settle.py`` (a read edge that
       cuts a slow record short reads the whole window).
   * - N3
     - An ``.ic`` on the divider's output alone lets the divider start in
       the wrong state at three of eight corners of the reviewer's
       stand-in, so channel B would sample first; a misspelt node in
       ``.ic`` only warns.
     - serious
     - The ``.ic`` sets the master latch and both outputs of the hold latch
       (``master``, ``hold_a``, ``hold_b``). The step testbench measures
       channel A's first P1e fall between 50 and 55 ns and uses it, so a
       run that starts on channel B fails.
     - A run of the step deck with the ``.ic`` of channel B first failed
       with ``start_a`` out of its interval.
   * - N4
     - The kit's model parsing takes seconds per process, so a bench of
       three processes pays it three times.
     - serious
     - The step bench runs both channels in one ngspice process and writes
       the sources between runs instead of a reset. About 3.5 s of the
       16.8 s step run is the models, which signoff's deck header sets.
     - The run-time table of the README.
   * - N5
     - A 1:1 bias mirror at L = 0.5 um copies 1.17 to 1.61 times at the
       corners, and about 2.2 mA of the cell's current scales with it, so
       the current row fails at ff.
     - serious
     - ``sha_bias`` uses L = 4 um mirrors; every copy is within 2.6 % of
       20 uA (largest at ff, 125 C, 3.6 V). An nfet with 3 um fingers at
       L = 4 um stops ngspice (W2), so the n mirror has 4 um fingers.
     - ``tests/test_sha_bias.py`` at every corner and vertex, 3 %.
   * - N6
     - Order rows written for one hand-over miss a fault at the other.
     - minor
     - spur_clock_order and settling_clock_merge take the worst of the
       hand-overs after the rising edges at 50, 100 and 150 ns, A to B and
       B to A.
     - The clock testbench.
   * - N7
     - The schematic netlists give every device ad = as = pd = ps = 0, so
       an off switch leaks 5e-21 A and the drift of the held output reads
       zero. With 0.29 um junctions a tgate_s1e leaks 26 pA per side at
       125 C, about 13 uV over 1 us, 0.05 of 1 V/4096.
     - minor
     - The drift is stated from that figure until the extracted cell,
       which carries the junctions, is run.
     - drift_uv of the step testbench on the extracted cell.
   * - C1
     - The divider skew: a NAND latch fed by the divider puts channel A's
       instant on the divider's rising edge and channel B's on its falling
       edge, 0.2 to 0.3 ns apart.
     - serious
     - Both instants come from the rising CLK edge through one NAND with a
       settled select and the cross-coupled latch, and the divider has its
       own clock buffer, because a shared one moved A against B by 9 ps.
     - spur_clock_skew, worst 1.8 ps at ss, 125 C, 3.0 V against 31 ps.
   * - C3
     - The shared edges of the reference run: a reference that stops CLK
       right after the hold edge lacks the falling edge 25 ns into the hold.
     - serious
     - CLK stops low after that falling edge and the input freezes there;
       the judged record and the final value are one run.
     - The step testbench.
   * - C4
     - The lead at cut-off: a 0.3 ns mid-swing lead lets S1 open before S1e
       over the lower half of the input range.
     - serious
     - The lead is measured between the two switches' conductances falling
       to 1 % at VCM -+ 0.25 V, and every phase and its complement come from
       matched three-stage buffers.
     - thd_clock_lead, worst 1.09 ns at ff, -40 C, 3.6 V against 0.5 ns;
       ``tests/test_clock.py`` finds the lead again from the gate voltages
       and DC sweeps of the switches.
   * - O3
     - The bias split: two op-amps on one IBIAS node carry 199.7 uA in each
       tail instead of 400 uA, and settling fails at every corner.
     - serious
     - ``sha_bias`` gives each op-amp its own 20 uA.
     - settling on ``sha_2ch``, met at every corner and vertex (13.10 ns
       worst), and ``tests/test_sha_bias.py``.
   * - O4
     - The SM kick: SM moves OUT by 23 to 29 mV differential as it opens.
     - serious
     - The next stage samples OUT at the 50 % point of the rising CLK edge
       that ends the hold slot; SM keeps 90 % of its conductance until at
       least 1.31 ns later. The step bench reads there.
     - settling_clock_read, worst 1.31 ns at ff, -40 C, 3.6 V against
       0.5 ns.
   * - W1
     - The first step testbench moved its input 1 ns after each CLK edge,
       before the real sampling instant (S1e cuts off 0.65 to 1.2 ns after
       the edge). At tt, 125 C, 3.0 V every sample took part of the next
       input, and the held output read 0.479 V instead of 0.5 V.
     - bench fault
     - The input moves 10 ns after each instant, when the channel's S1e
       and S1 are off.
     - The step testbench; the tone benches take a continuous input.
   * - W2
     - ngspice stops on ``Pclm is not positive`` for an nfet_g5v0d10v5 with
       3 um fingers at L = 4 um (W = 6, nf = 2) at every corner. The
       generators accept the size, so a legal cell can fail to simulate.
     - risk
     - sha_bias uses 4 um fingers. The pfet and other finger widths at
       L = 4 um were tried (3 to 10 um) and pass.
     - None yet; a sweep of the kit's bins for the sizes the generators
       accept is open.
   * - W3
     - Without junction areas (N7) the schematic also leaves out the
       junction capacitance of every switch and folding node, which the
       sizing budget counts at 0.39 fF per um of switch width. The settling
       figures on the schematic are therefore optimistic.
     - risk
     - None on the schematic; the extracted cell carries the junctions.
     - settling on the extracted cell.
   * - W4
     - The fault input_pair_half_w is not caught by settling on the
       schematic: 14.82 ns at ff, -40 C, 3.0 V against 15 ns, 3.3 ns slower
       than without it, and up to 5.1 ns slower at ss, 125 C, 3.0 V.
     - note
     - The design keeps its margin; the fault stays listed.
     - The fault entry input_pair_half_w; it runs once settling is judged
       on the layout.

Review of the tone benches, the noise bench and the interleaving faults
-----------------------------------------------------------------------

The tone and tone256 testbenches, ``benches/fft.py``, the noise bench and
the faults clock_overlap, clock_overlap_spur and chb_cap_minus_unit were
built in one step. A reviewer who was given only the issue that asked for
them and *drogue-cells architecture* hunted faults by hand, with numpy and
with small ngspice runs on the kit models (stand-in decks, kit switches),
without the project's cells. Its findings are T1 to T10. The rows after
them close finding R5 with the cold tracking case (C2 of the clocking
review) and add what was found while building (X1 to X3). Figures come from
``signoff run signoff/sha.toml`` at commit 01a051d, from ``signoff sim`` on
the schematic, or from one-thread ngspice runs of copies of those decks.
Nothing was run on extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - T1
     - The kit's fully-on nfet_g5v0d10v5 gives 0.06 to 0.77 of 4kT/Ron in
       ``.noise``, negative above about 2.5 V of gate drive, and 2kT/Cs is
       about a fifth of the noise total, so the error can hide the whole
       0.2 dB margin of the snr row.
     - serious
     - ``tb_noise_ac`` runs each configuration again with every closed
       switch turned off and bridged by a resistor of its on-resistance
       from the operating point, and the terms are taken from those runs.
       With the kit's switches the total at ss, 125 C reads 66.22 dB, with
       the resistors 65.75 dB.
     - The noise_ac bench and ``tests/test_noise.py``.
   * - T2
     - A trnoise record on a fine grid aborts or stalls at clock edges and
       costs about 28 times a clean transient.
     - serious
     - The noise bench uses trrandom, which repeats with the seed, and
       holds one value for 50 ns from 37.5 ns before each sampling instant,
       clear of the clock edges. One run at ss takes 351 s. At ff, -40 C,
       3.6 V it still stops with a timestep too small at 575 ns, so snr has
       no ff figure.
     - The noise bench; the ff abort is open.
   * - T3
     - An SNR from a short record is biased by the excluded bins (+1.65 dB
       at 64 points) and spreads by seed (0.40 dB rms at 256 points).
     - serious
     - ``benches/noise.py`` scales the noise for the excluded bins, and the
       record holds 512 samples (0.28 dB rms). The deterministic thermal
       total from ``.noise`` is stated beside it and shows the same miss.
     - ``tests/test_noise.py`` (200 synthetic seeds).
   * - T4
     - A 0.4 us lead-in from a wrong control voltage leaves a drift that
       alone gives THD near -64 dB, and one ``.ic`` value is far off at the
       other corners.
     - serious
     - The lead-in is six periods (0.6 us), as the row settling_cm_start
       allows, and channel B's summing nodes are set by ``.ic`` as well.
       Started at 0 V or vdd the record reads within 0.02 dB of the
       nominal start at every corner, so no corner needs its own value.
     - thd_start at every corner.
   * - T5
     - A plain mean of ngspice's uneven time points, or a mean at the read
       instants, misreads the supply current.
     - minor
     - ``benches/fft.py`` integrates the current over the record's own time
       points across whole slots.
     - ``tests/test_fft.py`` (uneven points, span ends between them).
   * - T6
     - The plan's figures for the repeated-sample record and for THD under
       a repeat are off, and folding is untested.
     - minor
     - The tests hold -16.58 dBc (64 points) and -15.87 dBc (256 points),
       the THD droop of a repeat, the alternating gain as the difference of
       the channel gains, and a folded harmonic (11 cycles in 64 samples,
       the third harmonic in bin 31).
     - ``tests/test_fft.py``.
   * - T7
     - Neither Ron's maximum nor its max/min ratio ranks the tracking
       distortion; the even part of Ron(v) does.
     - minor
     - The estimate below uses the even part, and the cold rows judge the
       cell. The reviewer's sweep of 45 process, supply and temperature
       cases found ss, 3.0 V, -40 C the worst and fs, 3.0 V, -40 C next.
     - thd_cold; sf and fs at -40 C belong to the crossings.
   * - T8
     - Under ``.lib ... tt`` every mismatch sample of two identical devices
       is the same.
     - minor
     - None needed here: signoff's samples differ (spur_mc ranges from
       -75.60 to -111.74 dBc over the 40 samples at tt).
     - spur_mc.
   * - T9
     - clock_overlap is gross and says nothing about a gap that collapses
       at ff; an offset mismatch lands at fs/2, which no row judges.
     - minor
     - chb_cap_minus_unit removes one unit on both sides of channel B, as
       the reviewer's corrected figure (-71.5 dBc for 15 units) assumes. A
       fault with the delay chains removed (clock_gap_zero) and a figure at
       fs/2 are not in the specification and are not built.
     - The fault runs; the two proposals stay open.
   * - T10
     - The run-time table left out the extra tone runs and the noise bench.
     - minor
     - The README's run-time table holds every bench, and the CI wall time
       is quoted with its CPU time.
     - CI wall time.
   * - C2
     - Finding R5 took the tracking lag's distortion as cancelled
       differentially. The even part of S1's on-resistance is not, and
       gives HD3 of about 2 pi fin Cs dR / 4. With tgate_l's whole swing
       (114 Ohm at ss, 3.0 V, -40 C) taken as even, that is -69.7 dB.
     - serious
     - A DC run of tgate_l at ss, 3.0 V, -40 C reads 61 to 172 Ohm over
       VCM -+ 0.25 V, almost monotonic, so its even part moves by 11.9 Ohm,
       an HD3 near -91 dB. The cold row reads -83.53 dB at ss and
       -89.18 dB at tt, so S1 keeps its size.
     - thd_cold at ss and tt, 3.0 V, -40 C.
   * - X1
     - Near -100 dB the tone figures carry ngspice's integration error: on
       the ff deck reltol 1e-3 reads -99.60 dB, 5e-4 reads -110.96 dB and
       2e-3 reads -79.12 dB.
     - note
     - None; the error adds to the distortion, and every row keeps more
       than 10 dB.
     - The README's tone section states the figures.
   * - X2
     - snr misses 66 dB at ss, 125 C on the schematic: 65.87 dB in the
       record and 65.75 dB from the thermal total. The sizing report has no
       term for S2 and SM in hold, which give 9.4e-9 V^2 of the 3.33e-8 V^2
       total.
     - stretch row unmet
     - The sizing report gains the hold switches' term, from a half
       circuit of the op-amp output, the bottom plate and OUT, which agrees
       with the bench within 1 % at the bench's on-resistances. S2 is no
       minor term: the loop holds the bottom plate, so its noise appears
       whole on the op-amp output, 4.58e-9 V^2 against 4.90e-9 V^2 for SM
       at 18 units. Cs grows to 18 units per side, the smallest candidate
       of 15 to 23 units whose thermal total meets 66 dB (66.07 dB; 17 units
       give 65.98 dB) with settling, settling_hold_step, pm, pm_sample,
       dc_gain and current kept with margin on the extracted-device
       estimate. The record reads 66.16 dB at ss, 125 C and 67.54 dB at tt,
       and stops at ff as before. S2 and SM stay as
       drawn, because widening both by 1.5x buys 0.20 dB for 0.72 ns of
       settling, and a wider SM only moves noise into the term of S2. The
       cold thd row reads -82.32 dB at ss with the larger Cs.
     - snr on the schematic (README, section Noise); the row stays in
       ``signoff/pending`` until ff is measured and the extracted cell
       judges it.
   * - X3
     - CI on a fresh clone at commit aba6a66 took 1071 s on this machine's
       8 cores and 93 min of CPU (51 tone runs, tone256, the noise bench and
       the fault runs among them). A machine with only 2 cores would need
       about 47 min for that CPU alone, close to the 60-minute limit.
     - risk
     - None yet. Cheaper tone runs (fewer time points at the clock edges)
       are the next step.
     - CI wall time.

Review of the extracted-device estimate and the re-tune
-------------------------------------------------------

Before the estimate was built, a reviewer who was given only the issue that
asked for it and *drogue-cells architecture* hunted faults by hand and with
small ngspice runs on the kit models, without the project's cells or Magic.
Its findings are E1 to E12. Figures marked as the reviewer's come from
those hand calculations and stand-in decks; the rest come from the runs
named in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - E1
     - Nothing checks that the substituted netlist is the schematic at DC.
       A primitive's substrate or n-well left open, or a port order
       swapped, would hang the junctions on a floating node or float a
       bulk, and the estimate would read wrong with no error.
     - serious
     - Extraction adds capacitance and junctions only, so the estimate's
       operating point must equal the schematic's. ``tests/test_estimate.py``
       compares twelve op-amp nodes and the output of the loop testbench
       within 1 mV and the supply current within 0.1 % at tt, 27 C (0.5 %
       at ss, 125 C, where the extracted junctions leak about 2 uA), and
       every primitive is matched by signoff against its own schematic
       before it is used.
     - ``tests/test_estimate.py`` (OperatingPoint, Substitution).
   * - E2
     - Moving a dummy's gate to the rail does not remove Magic's doubled
       area, which follows drain and source on one net. The reviewer put
       tgate_l's lumped 12.625 um2 at 15.4 fF (ff) to 20.3 fF (ss), and
       warned that a flat extraction of a whole cell might lump a node's
       entire diffusion on one dummy. A dummy whose diffusion sat on a
       rail next to a high-impedance node would leak 0.85 nA at ff, 125 C
       (1.6 mV per 100 ns on Cs').
     - serious
     - Confirmed: with the gate on the rail Magic gives the first dummy on
       a node that node's whole diffusion, with the same figures as before
       (``tests/test_dummies.py``). The estimate keeps the over-count, so
       its figures carry it. No dummy diffusion is put on a rail; the end
       columns stay on the row's own terminal. The flat case is judged
       when the first cell is extracted whole.
     - ``tests/test_dummies.py``; the first whole-cell extraction.
   * - E3
     - A replica of the sink alone does not cancel the output common-mode
       offset, because the sinks carry the PMOS source current less half
       the tail current, with the mirror errors of both. The reviewer's
       stand-in branch left 15 to 30 mV with a sink-only replica, and a
       CMFB switch injects -2.7 to +7.6 mV on 53 fF across the vertices.
     - serious
     - The replica of B15 must copy the whole folded branch, not the sink
       alone. It is not in the tree yet, and the row stays listed.
     - settling_cm_offset at every vertex.
   * - E4
     - Widening S2 and SM buys almost nothing for snr: SM's noise on the
       1 pF load is about kT Cx / (CL (Cx + CL)), 19 to 24 % of the
       66 dB budget, nearly independent of Cs and of SM's width, while
       doubling both switches costs about 0.95 ns of settling. From the
       plan's figures 19 units give about 65.9 dB and 20 to 22 are
       needed.
     - risk
     - The Cs choice of X2, which is not made in the tree yet.
     - snr.
   * - E5
     - The booster's unity-gain frequency must sit in a window of two
       sides, 1.05 times the main loop's bandwidth and 0.9 of its
       non-dominant pole, so an estimate that over-counts the booster
       output is as unsafe as one that under-counts it. Swapping D and S
       of boost_p's cascodes moves the end diffusion onto the booster
       output, which lowers that booster's bandwidth ratio.
     - risk
     - Both bounds are pass lines of the estimate table.
     - pm_boost_*_bandwidth and pm_boost_*_pole on the estimate.
   * - E6
     - A flat 2 fF per inner net sits on exactly the nets that set the
       margins (folding nodes, cascode sources, FA and FB, booster
       outputs), which will run between rings and may reach 3 to 10 fF,
       and leaves out coupling between the halves and the extraction's
       high and low capacitance corners.
     - risk
     - Stated as the estimate's allowance; the extracted cells of the
       layout steps replace it net by net, and their figures are put
       beside the estimate's.
     - The table of the second op-amp layout step.
   * - E7
     - The last crossing of 1 V/4096 can jump by half a ringing period
       with small changes, so a 1 ns pass line is not a stable margin.
     - risk
     - None here; the estimate's settling figures vary smoothly over the
       12 vertices.
     - settling and settling_hold_step.
   * - E8
     - The current pass line reads tone.idd_ma, which the estimate's
       benches did not hold, and a larger Cs raises the cold tracking
       distortion.
     - risk
     - ``make estimate`` runs the tone bench at the three corners without
       mismatch samples, with its cold and start-up variants, on both
       netlists.
     - current, thd_cold and thd_start in the estimate table.
   * - E9
     - Per-finger netlists cost about ten times the schematic's run time.
     - risk
     - The estimate merges parallel fingers and is shown equal to the
       per-finger netlist on one switch (on current and off capacitance
       within 0.1 %). ``make estimate`` is not part of CI.
     - ``tests/test_estimate.py`` (OnePrimitive).
   * - E10
     - A common-centroid row with drains at its ends would give one half
       two end strips and the lump.
     - risk
     - Mirrors and diff pairs keep their common source at the ends and
       take no ``-ends`` option.
     - ``tests/test_generators.py``.
   * - E11
     - A zero-volt source on a drain reads the whole drain current, with
       junction and impact-ionisation currents, not the device's [id].
     - minor
     - Measured: the shares move by at most 3.3e-4 (boost_n at ff, -40 C,
       3.6 V, where that device's isub is 5.4 nA). Every other figure of
       the bench is unchanged.
     - ``tests/test_boost_sense.py``.
   * - E12
     - signoff extracts at nominal capacitance, whereas ss takes "high"
       and ff "low".
     - minor
     - None in the estimate; stated beside its table.
     - The extracted cells' runs, which use the corners' extraction.
   * - E13
     - Found while building. The extracted Cs array (30 units of 7.9 um in
       5 rows of 6, the two sides interleaved) couples the two sides'
       plates: 105 fF from TOP1 to TOP2, which lies across the op-amp
       inputs, and 105 fF from BOT1 to BOT2, across the outputs in hold,
       beside 22 to 49 fF from each plate to the dummy ring. In the
       differential loop each counts twice. On the estimate the feedback
       factor at 1 kHz falls from 0.671 to 0.598 and the main loop's
       crossover from 370 MHz to 188 MHz at ss, -40 C, 3.0 V (``make
       estimate`` at commit 5220da7).
     - risk
     - None yet: every pass line is met with it. The array's layout step
       compares interleaved sides with a grounded shield between units
       of opposite sides and with one array per side.
     - pm, pm_sample and settling on the estimate and after extraction.
