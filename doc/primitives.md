# Primitive characterisation

Each primitive is signed off at the generator calls below, a small, a
medium and a large size, and is measured on its extracted layout. Mismatch
rows use 40 fixed-seed samples at tt, where the kit's AGAUSS terms apply.
The on-resistance of the transmission gate is tabulated in *Transmission
gate on-resistance*.

## Signed-off sizes

| Cell | Generator call (um) |
|---|---|
| mos_n_s, mos_p_s | `-w 2 -l 0.5 -nf 2` |
| mos_n_m, mos_p_m | `-w 8 -l 1 -nf 4` |
| mos_n_l, mos_p_l | `-w 32 -l 2 -nf 8` |
| tgate_s | `-wn 2 -wp 4 -l 0.5 -nf 2` |
| tgate_m | `-wn 20 -wp 40 -l 0.7 -nf 4` |
| tgate_l | `-wn 75 -wp 150 -l 0.5 -nf 15` (the input switch S1) |
| mos_n_m_d | `-w 8 -l 1 -nf 4 -ends d` |
| tgate_m_b | `-wn 20 -wp 40 -l 0.7 -nf 4 -ends b` |
| mirror_inter_n/p_s | `-w 2 -l 1 -nf 2 -ratio 1` |
| mirror_inter_n/p_m | `-w 8 -l 2 -nf 4 -ratio 2` |
| mirror_inter_n/p_l | `-w 24 -l 4 -nf 6 -ratio 4` |
| mirror_cc_n/p_s | `-w 4 -l 1 -nf 4 -ratio 1` |
| mirror_cc_n/p_m | `-w 8 -l 2 -nf 4 -ratio 2` |
| mirror_cc_n/p_l | `-w 16 -l 4 -nf 8 -ratio 1` |
| diffpair_cc_n/p_s | `-w 4 -l 2 -nf 4` |
| diffpair_cc_n/p_m | `-w 16 -l 1 -nf 8` |
| diffpair_cc_n/p_l | `-w 64 -l 0.5 -nf 16` |
| mimarray_s | `-unit 4 -rows 2 -cols 2 -split 1` |
| mimarray_m | `-unit 6 -rows 2 -cols 4 -split 2` |
| mimarray_l | `-unit 7.9 -rows 4 -cols 4 -split 2` (two capacitors of 8 units of about 130 fF) |
| ring_p/n_s, _m, _l | box 2 x 2, 6 x 4 and 20 x 10, width 0.3, 0.5 and 1 |

## Testbenches

Every row is measured by an xschem testbench in `xschem/tb/`. Each places
the cell under test by a symbol of its own in `xschem/tb/`, whose netlist
line names the signed-off cell, and takes its sources and loads from
xschem's devices library. The ngspice control block sits in a code symbol.
`make netlist` writes `build/netlist/tb_NAME.spice`, which sign-off reads as
the deck and in which it replaces the schematic's copy of the cell with the
extracted one.

| Testbench | Cell | Prints | Parameters |
|---|---|---|---|
| tb_ron | tgate_l | ron_max_ohm, ron_ratio | vdd, span (0.25 V) |
| tb_mirror_inter_n, tb_mirror_cc_n | mirror_inter_n_m, mirror_cc_n_m | ratio_err_pct | vdd, iref (20 uA) |
| tb_mirror_inter_p, tb_mirror_cc_p | mirror_inter_p_m, mirror_cc_p_m | ratio_err_pct | vdd, iref (10 uA) |
| tb_offset_n, tb_offset_p | diffpair_cc_n_m, diffpair_cc_p_m | offset_mv | vdd |
| tb_mimratio | mimarray_m | c1_ff, c2_ff, ratio_err_pct | none |

The code block sets vdd to 3.3 V for runs by hand, and the corner's later
`.param vdd` overrides it. The ron sweep covers VCM +- span in 25 mV steps.

## Mismatch

The mirrors carry 20 uA (n) or 10 uA (p) into IN with OUT held at V(IN), so
channel-length modulation stays out of the ratio. The diff pairs run a
40 uA tail into 50 kOhm loads, and an ideal loop in the bench sets the
input difference that balances the drains. The split array is read from
each capacitor's AC current at 1 MHz. Each limit is the project's own:
1.5 times the Pelgrom estimate from the kit's terms for a sigma row, and
half of that estimate for a nominal row.

| Row | Cell | Pelgrom estimate | Limit | Measured |
|---|---|---|---|---|
| mirror ratio sigma, n | mirror_inter_n_m | 1.48 % | 2.2 % | 1.36 % |
| mirror ratio sigma, n | mirror_cc_n_m | 1.48 % | 2.2 % | 1.66 % |
| mirror ratio sigma, p | mirror_inter_p_m | 1.87 % | 2.8 % | 1.98 % |
| mirror ratio sigma, p | mirror_cc_p_m | 1.87 % | 2.8 % | 2.25 % |
| input offset sigma, n | diffpair_cc_n_m | 2.90 mV | 4.3 mV | 2.65 mV |
| input offset sigma, p | diffpair_cc_p_m | 4.24 mV | 6.3 mV | 4.55 mV |
| split ratio sigma | mimarray_m | 0.055 % | 0.083 % | 0.068 % |
| split ratio, nominal | mimarray_m | | +-0.027 % | +0.0058 % (ss) to +0.0077 % (ff) |

The nominal mirror and offset figures are below 1e-7 of their limits at
every corner, because the fingers extract alike. These rows catch a wrong
ratio or connection, not a layout gradient. The kit models random
threshold mismatch per device and no gradient, so the interdigitated and
common-centroid mirrors differ here only by the order in which their
fingers draw their samples. The benefit of the common-centroid placement
against a linear gradient is not measured by these rows.

## Split ratio of the MiM array

The two capacitors of mimarray_m hold their units as ABBA over BAAB, so
both see the same neighbours. Bottom plates leave on met3 tracks on one side
of each column and top plates on met4 tracks on the other, and neighbouring
columns are drawn as mirror images, so that every channel holds tracks of
one metal only. When a channel held the met3 tracks of one column and the
met4 tracks of the next, one capacitor's plates coupled 0.0765 fF more
than the other's through the second-nearest pair of tracks, whatever the
track order, and the nominal ratio read -0.024 % at tt and -0.028 % at ff.
With mirrored columns it reads +0.0066 % at tt, +0.0058 % at ss and
+0.0077 % at ff. The sigma over 40 samples moved from 0.047 % to 0.068 %,
because the samples draw their seeds in netlist order and the device order
changed. The mirrored columns cost 2.4 % of area in mimarray_m (2103 um2)
and 1.6 % in mimarray_l (5374 um2).

## Legal calls kept as cells

A draw of 72 legal generator calls found ten that drew unclean cells
(odd-step gate lengths with dummies, odd-step ring widths). Each is kept as
a signed-off cell, and all ten are DRC and LVS clean in the same run.

| Cell | Generator call (um) |
|---|---|
| odd_mos_p_1 | `drogue::mos -type p -w 48.16 -l 3.705 -nf 14 -dummies 2 -ringwidth 0.495` |
| odd_mos_p_2 | `drogue::mos -type p -w 9.485 -l 3.525 -nf 1 -dummies 2 -ringwidth 0.45` |
| odd_mos_p_3 | `drogue::mos -type p -w 25.1 -l 3.605 -nf 4 -dummies 1 -ringwidth 1.985` |
| odd_mos_p_4 | `drogue::mos -type p -w 98.16 -l 1.705 -nf 16 -dummies 3 -ringwidth 1.22` |
| odd_tgate | `drogue::tgate -wn 85.8 -wp 72.15 -l 3.055 -nf 15 -dummies 1 -ringwidth 0.395` |
| odd_mirror_inter_n | `drogue::mirror -style inter -type n -w 5.34 -l 0.845 -nf 6 -ratio 4 -dummies 2 -ringwidth 0.465` |
| odd_mirror_inter_p | `drogue::mirror -style inter -type p -w 11.88 -l 0.995 -nf 6 -ratio 4 -dummies 2 -ringwidth 1.245` |
| odd_diffpair_n_1 | `drogue::diffpair -type n -w 36.44 -l 2.765 -nf 4 -dummies 3 -ringwidth 0.245` |
| odd_diffpair_n_2 | `drogue::diffpair -type n -w 13.56 -l 0.865 -nf 2 -dummies 2 -ringwidth 0.34` |
| odd_diffpair_p | `drogue::diffpair -type p -w 8.04 -l 3.265 -nf 2 -dummies 3 -ringwidth 1.96` |

## Run

The mismatch figures come from `signoff run signoff/primitives.toml`, run by
`.ci/run` on a fresh clone at commit b68a591. The split-ratio figures and
the clean DRC and LVS of the odd_* cells come from the same command on the
layouts of commit 6345db9.
