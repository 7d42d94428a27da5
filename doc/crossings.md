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
on the circuits of commit c625bce (bh_hold and bh_bootsw extracted from their drawn layouts, the other blocks
schematic, no mismatch). Every figure below is inside its row's limit, so no block needed a
repair and no crossing was added as a row.

| bench | figure | limit | ff_hot_low | ss_cold_high | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| bootsw_ron | ron_max_ohm | <= 150 | 125.3 | 69.7 | 99.1 | 97.7 |
| hold_array | fine_span_lsb | >= 3.6 | 3.951 | 4.609 | 3.951 | 4.609 |
| hold_array | plate_settle_mv | <= 0.05 | 0.001 | 0.0004 | 0.003 | 0.001 |
| trip | trip_unbracketed | 0 | 0 | 0 | 0 | 0 |
| trip | end_shift_mv | <= 5 | 1.02 | 1.00 | 1.30 | 0.79 |
| bias | bias_startup_pct | <= 1 | 0.142 | 0.195 | 0.090 | 0.272 |
| bias | bias_slow_startup_pct | <= 1 | 0.0002 | 0.00004 | 0.00008 | 0 |
| bias | bias_step_settle_ns | <= 100 | 45.4 | 46.0 | 39.3 | 54.1 |
| bias | bias_within_vdd (V, printed) | | 1.488 | 1.801 | 1.520 | 1.740 |
| cmp_speed | decision_ns | <= 5 | 2.30 | 1.58 | 3.03 | 1.67 |
| enc | code_errors, bubble_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| enc | delay_ns | <= 15 | 1.4 | 1.4 | 2.0 | 1.1 |

Not run at the crossings: the whole channel, the offset search with mismatch, the track, hold,
plate and start-up benches on the whole front end, and the bias spread with mismatch. The
comparator offset and the bias spread miss their rows on the locked corners already
(signoff/pending).
