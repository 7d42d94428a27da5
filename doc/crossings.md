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
ff_hot_low,ss_cold_high,ss_cold_rc_low,ff_hot_rc_high --samples 0 --out build/crossings`
(here with `-j 2` added), on the circuits of commit c201bba (bh_hold and bh_bootsw extracted
from their drawn layouts, the other blocks schematic, no mismatch). Every figure below is inside
its row's limit, so no block needed a repair and no crossing was added as a row.

| bench | figure | limit | ff_hot_low | ss_cold_high | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| bootsw_ron | ron_max_ohm | <= 150 | 125.3 | 69.7 | 99.0 | 97.7 |
| hold_array | fine_span_lsb | >= 3.6 | 3.956 | 4.043 | 3.956 | 4.043 |
| hold_array | plate_settle_mv | <= 0.05 | 0.001 | 0.001 | 0.004 | 0.0005 |
| trip | trip_unbracketed | 0 | 0 | 0 | 0 | 0 |
| trip | end_shift_mv | <= 5 | 0.87 | 0.98 | 1.31 | 0.65 |
| bias | bias_startup_pct | <= 1 | 0.320 | 0.573 | 0.311 | 0.721 |
| bias | bias_slow_startup_pct | <= 1 | 0.0003 | 0.0002 | 0.0002 | 0.00002 |
| bias | bias_step_settle_ns | <= 100 | 44.3 | 67.0 | 55.3 | 67.8 |
| bias | bias_within_vdd (V, printed) | | 1.550 | 1.795 | 1.552 | 1.778 |
| cmp_speed | decision_ns | <= 5 | 2.34 | 1.62 | 3.34 | 1.66 |
| enc | code_errors, bubble_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| enc | delay_ns | <= 15 | 1.4 | 1.4 | 2.0 | 1.1 |

Not run at the crossings: the whole channel, the offset search with mismatch, the track, hold,
plate and start-up benches on the whole front end, and the bias spread with mismatch. The
comparator offset and the bias spread miss their rows on the locked corners already
(signoff/pending).
