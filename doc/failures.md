# Design failures

Each entry is a failure met while the blocks were designed, with its cause and the fix that
went in. Figures name the run that showed them.

## Ladder taps missed their value at the end of the track

The first flash trip run (bench/trip.sp, one sample from the operating point, tt, schematic)
found the trip points bowed by up to 13 mV below the taps in mid-scale, with bins from 13 to
28 mV. A sampled tap lost about 120 mV at each decision (the comparator kick on its 0.23 pF INN
capacitor) and had to recover through the resistor string, which charged fifteen such
capacitors. With 2 kOhm segments the string's slowest mode was about 11 ns, too slow for the
40 ns track. The segments were cut to about 580 Ohm (res_high_po 2.85 x 3.8 um, 35 uA, about
11 uW from the references), which brings the slowest mode near 3 ns. The trip bench now reads
the second of two samples so that a tap that has not recovered from a decision shows in the
trip points. The rerun at tt gave bins of 19.1 to 19.7 mV and an end shift of 3.2 mV.
