# bolsterhold

bolsterhold is a 4-bit, 10 MS/s windowed error ADC for the voltage loop of a digitally
controlled buck converter, built in SKY130 at 1.8 V. It converts a 320 mV window centred on
0.9 V (VREFL 0.74 V to VREFH 1.06 V, 1 LSB = 20 mV) into a code and an error value.

A bootstrapped track-and-hold feeds fifteen StrongARM comparators, each against its own sampled
tap of a res_high_po ladder. The hold node also carries a coarse and a fine capacitor injection
array. At start-up the channel holds 0.74 V and steps the fine array through 64 positions at
each of 16 coarse levels, which moves the held value across the flash. The position at which
each code changes gives every bin width in fine steps, so the channel measures its own
transition levels (wobbling, after Jin, Haggag, Geiger and Chen, "Testing of Precision DAC
Using Low-Resolution ADC With Wobbling", section III). It then reports each code as a corrected
error value.

```
 VIN --1k--[bh_bootsw]--+-- VHOLD -----------------> INP [bh_cmp] x15 --Q1..Q15--> [bh_enc] --B0..B3-->
              ^ TRK     |                               INN                         ones counter     |
 CK_TRK --AND-+     [bh_hold] Ch, coarse C0..C3,         ^                                           |
 trk_en --/          fine F0..F5, plates to         [bh_ladder] 16 x res_high_po, taps sampled       |
                     VSS or VREFH                    onto Csum/15 while CK_TRK is high               |
                                                     CK_CMP --> all 15 comparators                   |
                                                     [bh_bias] NB --> all 15 comparators             |
 bh_seq (clock: CK_CMP inverted) --> trk_en, C0..C3, F0..F5                 <-------- CODE ----------+
                                 --> ERR, OVR, BUSY, DONE, FAIL, table
```

## Blocks

| cell | ports | function |
|---|---|---|
| bh_bootsw | VIN VHOLD TRK VDD VSS | bootstrapped NMOS sampling switch (11/0.15 um) in the usual topology, an 18 x 18 um MIM boost capacitor charged to VDD in hold, a thick-oxide nfet_g5v0d10v5 relief device in the gate discharge; drawn |
| bh_hold | VHOLD C0..C3 F0..F5 VREFH VDD VSS | hold capacitor of 416 drawn units, fine bits of 1-32 units and coarse bits of 21-168 units, every MIM one 1.27 x 1.27 um unit in common centroid with a dummy ring; plates driven to VSS or VREFH (lvt pull-ups on an n-well at VREFH); drawn |
| bh_ladder | VREFH VREFL TS VR1..VR15 VDD VSS | 16 res_high_po segments of about 1.2 kOhm; tap j sampled onto its own Csum/15 capacitor through a complementary switch while TS is high |
| bh_bias | NB VDD VSS | one bias generator for the 15 comparators: a weak-inversion beta multiplier (PTAT) with lvt mirrors and a cascode, and a CTAT share from the VGS of a short lvt device over res_high_po, mirrored into NB without subtraction; an NB precharge at start-up whose release has hysteresis, so it lets go at every corner, and a 0.4 pF NB capacitor; 13.2 uW at tt; referred to VSS |
| bh_cmp | INP INN CLK NB Q QB VDD VSS | an NMOS lvt follower on each input (body on its source), a PMOS lvt preamplifier pair with poly loads, a PMOS-input StrongARM latch and a NAND SR latch; NB decoupled locally |
| bh_enc | T1..T15 B0..B3 VDD VSS | ones counter of 11 mirror full adders |
| bh_channel | see ip/bh_channel.sp | the top: the six leaves and the kit-cell glue (TRK gating, buffers after the bridges, the inverter that clocks bh_seq) |

The followers make the charge that each comparator input takes from VHOLD depend on its own
level alone, so the fine step is the same at every held level and a wobble row does not drift.
Note that the followers need an isolated p-well (deep n-well) in layout, because their bodies sit
on their sources.

bh_seq (rtl/bh_seq.sv) registers CODE on the falling edge of CK_CMP and moves trk_en, C and F
there, so they are stable before CK_TRK rises. It has three modes: CONVERT (track every sample,
plates at VSS, ERR and OVR for each code from the table), ROW (one track at a coarse level, then
64 holds with F = 0..63) and CALIBRATE (16 such rows, then the estimation). For each row it counts
the positions of each code, adds the width of every bin whose both transitions the row contains
into that bin's sum and row count, then divides, accumulates and scales the table so that T1 to
T15 span 14 LSB. FAIL is raised, and the nominal table kept, when a bin lies in no row. The table
is read through TBL_ADDR and TBL_DATA. bolsterhold/estimate.py is the bit-exact Python reference
of this estimation. While converting, two kit clock gates (sky130_fd_sc_hd__dlclkp) stop the
clock of every register except ERR, OVR and the start edge's, so the converting sequencer draws
about 20 uW. Every simulation of bh_seq reads the kit's own functional model of the gate cell.

The real-number model (model/bh_model.sv) holds VIN plus the switch pedestal, shares charge on
the hold node for every plate move with the fine step of the held level, compares against 15
trip points with seeded noise, counts the ones and runs rtl/bh_seq.sv itself. Its parameters come
from one short transistor bench (bench/model_params.sp) at the same corner and mismatch sample:
the trips from a ramp of the preamplifiers and the ladder, the latch's share of the offset as an
estimate from its devices' operating point, each trip moved by its INN's sampled value, the array
ratios and the fine step at three held levels from an .ac of the hold node, the pedestal from a
switch-and-hold run with the comparators clocked, and the comparator noise as an estimate from
.noise. The bench prints the held levels it used, and the model reads them from the parameter
file, which it refuses when a line is not a name and one number or a name comes twice. The drift
of a row is left out of the model, because the transistor row row_drift bounds it. The channel
bench runs the same parameter bench on its own netlist and compares the noiseless model's row with
the transistor row (model_agreement on the widths, model_row_error on the transition positions).

## Timing of one sample (100 ns)

| t (ns) | event |
|---|---|
| 0-40 | CK_TRK high: VHOLD tracks when trk_en is set, the taps are sampled onto their capacitors |
| 40 | CK_TRK falls: the switch opens and both comparator inputs hold |
| 50 | CK_CMP rises: the 15 comparators decide |
| by 80 | CODE valid |
| 95 | CK_CMP falls: bh_seq registers CODE and moves trk_en, C and F |

## Results

The figures below come from `make test` as `.ci/run` ran it on a fresh clone of commit 0f57552,
on 2026-12-24 (run folder build/signoff/bolsterhold, its table in spec/table.md). bh_hold and
bh_bootsw are simulated from their drawn, C-extracted layouts, every other block from its
schematic, in ngspice 45; cal_error comes from the model with each corner's and sample's
parameters from its transistor bench. The four corners are tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). The run ended in SIGNOFF OPEN, with
every miss under a row of signoff/pending. CI repeats the run on every landing and prints the
same table, so CI's log is the record for a later commit.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| cal_error, worst of 20 samples (model) | <= 0.25 LSB | 0.1141 | 0.1001 | 0.1044 | 0.1012 | met |
| cal_error_stretch, no mismatch (model) | <= 0.12 LSB | 0.0568 | 0.0454 | 0.0392 | 0.0821 | stretch, met |
| offset_sigma (40 samples) | <= 3.5 mV | 5.515 | 5.357 | 5.713 | 7.368 | open |
| track_settle (extracted core) | <= 0.5 mV | 0.008 | 0.142 | 0.229 | 0.093 | met |
| hold_ripple, 1 MHz (extracted core) | <= 0.5 mV | 0.3361 | 0.2679 | 0.2842 | 0.4459 | met |
| hold_ripple_10mhz, stretch | <= 0.2 mV | 1.129 | 0.9566 | 1.109 | 1.410 | stretch, missed |
| startup | <= 0.5 mV | 0.0023 | 0.0021 | 0.014 | 0.004 | met |
| power at 10 MS/s | <= 300 uW | 232.1 |  |  |  | met |
| missing_codes (channel, 128 cycles) | 0 | 0 | 0 | 0 | 0 | met |
| nonmonotonic (channel) | 0 | 0 | 0 | 0 | 0 | met |
| row_widths, row at coarse level 0 | <= 0.3 LSB | 0.0339 |  |  |  | met |
| model_agreement | <= 1.5 mV | 0.003 | 1.292 | 1.306 | 1.323 | met |
| model_row_error | <= 0.3 mV | 0.1145 | 0.9557 | 0.934 | 0.7568 | open |
| step_linearity | <= 3 % | 0.5421 | 0.3732 | 0.5711 | 1.310 | met |
| row_drift | <= 0.6 mV | 0.03 | 0.03 | 0.025 | 0.022 | met |
| inn_pedestal | <= 3 mV | 1.270 | 2.621 | 1.835 | 2.694 | met |
| inn_history | <= 0.05 mV | 0.006468 | 0.01570 | 0.04557 | 0.003132 | met |
| device_stress, 1.8 V devices | <= 1.98 V | 1.861 | 1.766 | 1.682 | 2.034 | open at VDD 1.98 V |
| trip end shift | <= 5 mV | 0.2667 | 0.2674 | 0.2794 | 0.2775 | met |
| flash_kick | <= 2 mV | 1.142 | 0.2359 | 1.242 | 8.038 | open at ff_hot |
| bias_startup | <= 1 % | 0.6510 | 0.8765 | 0.4721 | 0.7753 | met |
| bias_loop_settle | <= 100 ns | 62.78 | 67.80 | 5.791 | 2.032 | met |

The sequencer's rows are met in the same run: the logic bench made 41,598 checks with no
failure, the reset test found no unknown output, and the stock OpenROAD flow on sky130hd routed
bh_seq with no routing or antenna violation, a worst setup slack of 0.215 ns over ss_100C_1v60
and ss_n40C_1v60 and a worst hold slack of 0.096 ns over those and ff_n40C_1v95, each with a 5 %
derate. The routed bh_seq draws 20.3 uW in CONVERT at tt (seq_power, at most 30 uW), so the IP
takes 252.4 uW with the channel's 232.1 uW. The six planted faults are caught: the bias
generator's start-up device left out, a fine-array group left on VSS, and four slips in bh_seq
(a row taken as containing the bin of its last code, only the last bin's cover judged, ROW mode
ignoring row_sel, and a start that acts on its level); the layout fault, a via left out of the
drawn hold array, is caught by LVS in the bh_hold configuration.

The configuration took 137.1 core-minutes of bench time, and the whole of `.ci/run` 21.4 minutes on
8 cores with nothing else running. With signoff/hold_crossing.toml (1.1 core-minutes) and the drawn
leaves' configurations (0.1) this is 138.3 core-minutes, within the plan's 160: the channel about
11 minutes a corner with its trip search and parameter bench, the model bench 84 runs of 20 s on
average, the flow 6.2 minutes on two threads. These times are of 8 runs sharing 8 cores. The hold
rejection row at the ff_hot_rc_high crossing reads 0.313 mV in the same CI run
(signoff/hold_crossing.toml, SIGNOFF PASS). `make test` prints every bench's time after each run.

The datasheet (doc/datasheet.md) is generated from this run by `make datasheet`.

![the drawn core: bh_hold (the arrays in common centroid with their dummy ring and plate drivers)](doc/core_layout.png)

The pictures doc/core_layout.png and doc/bootsw_layout.png are generated by `make datasheet`
from the GDS of the run it reads, the hold array's units coloured by bit.

## Using the channel

| command | what it does |
|---|---|
| `make test` | the unit tests, the sequencer testbench, then `signoff run` on every configuration in signoff/, the bench times and the pending list |
| `make channel CORNER=ss VDD=1.62 TEMP=125` | the whole channel for 128 cycles in ngspice with bh_seq in d_cosim (Icarus), printing every code and the wobble row's widths |
| `make cosim` | compiles bh_seq and its d_cosim wrapper for Icarus |
| `make layout` | draws bh_hold and bh_bootsw (layout/core.py, klayout.db), then runs `signoff run` on signoff/bh_hold.toml and signoff/bh_bootsw.toml: KLayout and Magic DRC, Magic and netgen LVS, C-only extraction, each block's own row and the planted layout fault |
| `make layout-draw` | only draws the two GDS files into build/layout, which every sign-off run of the channel needs |
| `make crossings` | each block's shortest bench (bootsw_ron, hold_array, trip, bias, cmp_speed, enc) once at the crossings outside the locked corners, from crossings/crossings.toml, into build/crossings |
| `make cal-model SEED=3 CORNER=tt` | the full calibration (16 rows of 64 steps) on the model with that mismatch sample (0 for none) at tt, ss_cold, ss_hot or ff_hot: the parameter bench, then the table, the true levels after the same endpoint fit and each level's error in LSB |
| `make cal-model PARAMS=FILE SEED=3` | the same calibration on a parameter file written by an earlier run, without the parameter bench; a file with a line that is not a name and one number, or a repeated name, is refused before anything runs |
| `make logic` | the self-checking logic bench, the Icarus reset test and the stock OpenROAD flow on sky130hd (flow/), with their figures |
| `make logic-sim` | the sequencer testbench alone |
| `make datasheet` | doc/datasheet.md and its plots from the last `make test` run in build/; it refuses a run whose listed inputs (benches, leaves, layouts, fault patches) differ from the sources |
| `signoff sim signoff/bolsterhold.toml BENCH --corner tt` | one bench at one corner while you design |

`make channel` takes the process corner (tt, ss, ff, sf, fs), the supply in volts and the
temperature in degrees Celsius. An unknown corner or a value that is not a number is refused
before anything runs. A supply outside 1.62-1.98 V or a temperature outside -40 to 125 C runs
with a warning. ROW=N moves the wobble row to coarse level N, and the run folder
(build/channel/CORNER_VDDV_TEMPC_rowN) names the row. `make channel` simulates the schematic
leaves, while the sign-off runs simulate bh_hold and bh_bootsw from their extracted layouts.

The tools this project needs are ngspice 45 with d_cosim, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts ($FLOW_HOME) and Yosys, Python 3 with pytest and matplotlib, a Python with
the klayout module ($PYTHON_EXE, or python3 with the klayout package, which .ci/run installs when
it is missing), KLayout, Magic and Netgen, the SKY130 PDK under PDK_ROOT and the sign-off command
`signoff`. `signoff` judges every figure
against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed stands in signoff/pending, which CI prints.

## Files

| path | contents |
|---|---|
| ip/ | the six leaves (bh_bootsw, bh_hold, bh_ladder, bh_bias, bh_cmp, bh_enc) and the top bh_channel, hand-written SPICE |
| rtl/ | bh_seq and its d_cosim wrapper |
| model/ | the real-number model and its run around bh_seq |
| flow/ | the OpenROAD flow's configuration, constraints, driver and readback |
| bench/ | one ngspice deck for each bench |
| layout/ | core.py, which draws bh_hold and bh_bootsw; each MIM unit of bh_hold names its plate net in a GDS property |
| bolsterhold/ | the estimation reference, the channel command, the ngspice runner, the model's parameter bench driver and calibration run, the kit's cell models for Icarus, the flow report reader, the datasheet generator and the measurement code |
| signoff/ | the channel's sign-off configuration, the drawn leaves' configurations, the hold rejection at the ff_hot_rc_high crossing (hold_crossing.toml), the copy of the locked limits and the pending list |
| crossings/ | the corners of `make crossings` |
| tests/ | unit tests, the sequencer testbench, test inputs (cases/) and the planted faults (faults/) |
| doc/ | the datasheet and its plots (generated), the design review table, the design failures, the crossings record and the layout pictures |
