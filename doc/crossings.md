# Crossings

The locked corners pair slow transistors with a low supply and the cold end, and fast ones
with the high supply and the hot end. The crossings below take each block's shortest bench
once outside those pairs, so that a block that only works on the locked corners shows up.

| crossing | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high |

They were run with `make crossings`, which is
`signoff sim crossings/crossings.toml bootsw_ron hold_array trip bias cmp_speed enc --corner
ff_hot_low,ss_cold_high,ss_cold_rc_low,ff_hot_rc_high --samples 0 --out build/crossings`,
on the circuits of commit 6308364 (bh_hold and bh_bootsw extracted from their drawn layouts, the
other blocks schematic, no mismatch). Every figure below is inside its row's limit but one,
bias_startup at ff_hot_rc_high, which stands in signoff/pending.

| bench | figure | limit | ff_hot_low | ss_cold_high | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| bootsw_ron | ron_max_ohm | <= 150 | 125.3 | 69.7 | 99.0 | 97.7 |
| hold_array | fine_span_lsb | >= 3.6 | 3.956 | 4.043 | 3.956 | 4.043 |
| hold_array | plate_settle_mv | <= 0.05 | 0.001 | 0.001 | 0.004 | 0.0005 |
| trip | trip_unbracketed | 0 | 0 | 0 | 0 | 0 |
| trip | end_shift_mv | <= 5 | 0.13 | 0.35 | 0.42 | 0.27 |
| bias | bias_startup_pct | <= 1 | 0.657 | 0.636 | 0.418 | 1.134 |
| bias | bias_slow_startup_pct | <= 1 | 0.0001 | 0.0002 | 0.0001 | 0.0001 |
| bias | bias_step_settle_ns | <= 100 | 64.4 | 51.3 | 58.5 | 3.7 |
| bias | bias_within_vdd (V, printed) | | 1.520 | 1.854 | 1.567 | 1.813 |
| cmp_speed | decision_ns | <= 5 | 2.27 | 1.63 | 3.34 | 1.66 |
| enc | code_errors, bubble_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| enc | delay_ns | <= 15 | 1.4 | 1.4 | 2.1 | 1.1 |

At ff_hot_rc_high the bias tail ends the 1 us ramp about 1.2 % high and settles over about
200 ns. A 2 us ramp gives 0.56 %, so the excess follows the ramp's slope.

The hold bench runs at ff_hot_rc_high in CI, in signoff/hold_crossing.toml, with the hold
rejection row alone. That row missed there (0.723 mV) while the bias generator's start-up stayed
partly on at this crossing, and it reads 0.313 mV with the start-up's hysteresis (`signoff run
signoff/hold_crossing.toml` on commit 6308364).

Not run at the crossings: the whole channel, the offset search with mismatch, the track, plate and
start-up benches on the whole front end, the hold bench at the other three crossings, and the bias
spread with mismatch. The comparator offset misses its row on the locked corners already
(signoff/pending). The bootstrap's device stress fails at ss_cold_high as at ff_hot: the track
bench, run there alone (`signoff sim crossings/crossings.toml track --corner ss_cold_high
--samples 0` on commit 6308364, extracted switch), reads 2.051 V across a 1.8 V device against
1.98 V. Its other rows are met there (track_settle 0.121 mV, inn_pedestal 2.77 mV).
