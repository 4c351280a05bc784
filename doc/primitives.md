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
| split ratio sigma | mimarray_m | 0.055 % | 0.083 % | 0.047 % |
| split ratio, nominal | mimarray_m | | +-0.027 % | -0.024 % (tt) to -0.028 % (ff), missed |

The nominal mirror and offset figures are below 1e-7 of their limits at
every corner, because the fingers extract alike. These rows catch a wrong
ratio or connection, not a layout gradient. The kit models random
threshold mismatch per device and no gradient, so the interdigitated and
common-centroid mirrors differ here only by the order in which their
fingers draw their samples. The benefit of the common-centroid placement
against a linear gradient is not measured by these rows.

The nominal split ratio of mimarray_m misses its limit by 0.0006 % at ff.
The plates of the two capacitors see about 0.06 fF of different wiring
coupling. Whole columns per capacitor gave -0.132 % and a plain checkerboard
-0.319 %, so ABBA over BAAB is kept, and the row stays on the pending list
until the track order in each channel is balanced.

## Run

The figures come from `signoff run signoff/primitives.toml`, run by
`.ci/run` on a fresh clone at commit b68a591.
