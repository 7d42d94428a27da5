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

## Comparator offset of the first cut

The first bh_cmp (lvt pair 4/3 um, latch 1/0.3 um) gave an offset sigma of 6.9 mV over 40
samples at tt (bench/offset.sp). The long pair ran in strong inversion with little gain ahead of
the latch, so latch mismatch dominated. A larger latch alone gave 5.8 mV and a longer pair
5.4 mV. A wide pair (W/L 8) with a current-limiting tail brought it to 2.2-2.7 mV.

## Tail limiting cost speed at ss_cold

A tail of W/L 0.1 took 36 ns to decide 1 mV at ss_cold and W/L 1 took 5.8 ns, while a plain
switch tail gave 3.0 mV of offset at tt. A tail of W/L 2 decides in 4.7 ns (bench/cmp_speed.sp).

## Comparator hysteresis from the NAND load

The NAND inputs loaded OUTP and OUTN according to the previous decision, which gave 1.4 mV of
hysteresis at ss_cold. Two minimum inverters between the latch and the NAND gate now start every
decision in the same state. Hysteresis fell to 0.015 mV and, because the offset search
alternates decisions, the offset sigma fell to 1.5-1.6 mV.

## Bootstrap switch that never opened at high VIN

The first bh_bootsw discharged its gate through an NMOS whose gate could only reach VDD, so the
switch stayed on above about VDD - Vth. The pedestal was -9.6 mV at 0.6 V and -39 mV at 1.2 V
(bench/track.sp). The gate and its PMOS now form a cross-coupled latch between BOTTOM and
BOOST, flipped on both edges by a 53 fF kick capacitor from the inverted track clock. A 31 fF
kick against 1 um keepers never flipped it and left the held value 250 mV low.

## Bootstrap bottom plate released too early

At turn-off the bottom plate was released before the gate had fallen, so PGATE reached 2.6 V
above BOTTOM and VIN was dragged. An asymmetric delay on the bottom-plate pull-down fixed it,
and MIM loads on the delay nodes cut the worst device voltage at tt from 2.46 to 2.28 V. The
device stress rule of 1.98 V is still missed (see signoff/pending).

## Pedestal pushed the INN pedestal difference past 3 mV

A switch pedestal of -2.2 mV gave an INN pedestal difference of 3.7 mV at ff_hot. One hold
unit from the inverted track clock to VHOLD returns about 2 mV of channel charge, and the
difference is now 1.8 mV at ff_hot.

## Fine span short at tt

With Ch of 470 units the fine span was 3.56 LSB at tt, because about 90 units of parasitic
capacitance (switch, wire, comparator inputs) sit on VHOLD. Ch was cut to 307 units as the
comparator input grew. Any change of the comparator input capacitance moves the span again.

## Solver tolerance hid sub-millivolt figures

At ngspice's default reltol of 1e-3 the plate bench showed a false 1.7 mV step error, because
the solver leaves about 1 mV of error on a 1 V node. The front-end benches set reltol=1e-5.

## Sequencer clocked twice across d_cosim

An input bridge with separate low and high thresholds passed an unknown on the clock bit for
about 140 ps at each edge, and Verilog took 0 to x and x to 1 as two rising edges. Both
thresholds now sit at VDD/2.

## Decision kick on the shared hold node

With the StrongARM input pair straight on VHOLD (lvt 14/1.8 um), the whole channel at tt lost
code 15 on the 0.72-1.08 V ramp and its bins came out about 12 % wider than the trip bench's.
A staircase run showed why: a comparator whose INP side wins pulls its winning drain to 0 V
first and drives its input device into triode, so it takes more charge from VHOLD than one at
balance. The dip of VHOLD 2 ns into the decision grew from 72 mV at 0.75 V to 160 mV at 1.05 V,
while INN 8 dipped about 96 mV at its own balance. The same 130 mV edge, moving with VDD, gave
a hold_ripple figure of 9.5 mV. Each comparator now has a static preamplifier whose input
devices never change state, and the decision moves VHOLD by 1.3 mV at most (bench/flash_kick.sp).

## Preamplifier trials

Diode and cross-coupled PMOS loads gave a 15-22 ns preamplifier and up to 3.9 mV of hysteresis
at ss_cold. Small lvt loads gave an offset sigma of 6.5 mV at tt. Triode PMOS loads with the
gate at VSS keep their threshold mismatch small at the input (2.3 mV at tt). A cascode-bias
diode of 0.42/1 um left the input devices 40-50 mV of VDS, and 0.42/8 um cures it. A regular-VT
latch pair on the 0.84 V preamplifier output took 4.3 ns at ss_cold, so the latch pair is lvt.
A 40 um PMOS for the bias has no model bin, so the bias uses stacks of 8 um devices.

## Cascode gate lagged the input

Fed only by 0.15 uA, the cascode gate VB took hundreds of ns to follow a large step of the
input. The input drains moved with it and their Cgd dragged VHOLD by 7.7 mV over 400 ns in
the plate bench. VB is now coupled to TAIL by 16 drawn units and fed by about 0.4 uA, which
cut the drift to 0.8 mV over the same run. The track bench still settles 1.7 mV short at tt
(see signoff/pending).

## Cascode bias starved the input pair

Feeding VB from one long PMOS (about 1 uA) settled the track bench to 0.19 mV at tt, but the
diode current returns through TAIL and left the input pair about 0.4 uA of its 1.4 uA tail.
The offset sigma rose to 7.2 mV at tt. Widening the tail mirror to make up for it pushed the
input devices out of saturation (offset search broken, settling 17 mV). Three devices in series
(about 0.4 uA) with the VB-to-TAIL coupling are the compromise, at 2.9 mV and 1.7 mV at tt.

## Sequencer dead in a folder with capitals

Channel runs logged "mismatched XSPICE/co-simulator input counts: 13/0" and ran 128 cycles with a
dead sequencer (every code 0). This was first taken for a race between two d_cosim runs started
in the same second, and a lock file let one start at a time. The real cause is that ngspice
lower-cases the netlist, d_cosim's file path with it, so an absolute path with a capital letter
(the default run folder build/channel/tt_1.8V_27C, or any clone under a mixed-case folder) names
a file that does not exist, and the co-simulator starts with no ports. The deck now names the
compiled sequencer as cosim/bh_seq_cosim.vvp, relative to the run folder in which ngspice runs,
and the deck writer refuses any other path. Four sequencer runs started together in
mixed-case folders all worked without the lock (tests/cases/sequencer_alone.sp, run by hand
here), so the lock is gone. A run whose log shows either message still fails.

## Usual bootstrap: input dragged at the opening

The first cut of the usual bootstrap (boost capacitor charged to VDD in hold, a connecting PMOS
placing it across gate and VIN in track, the gate discharged through a thick-oxide relief NMOS
in series with a clocked NMOS) switched every clocked device on TRKB at once, with a 4 um
connecting PMOS. BOTTOM was pulled down while XMin and the switch were still on, VIN was dragged
through 1 kOhm, and the pedestal was -110 mV at tt, VIN 0.6 V (a scratch deck of the switch and
hold alone). A weak connecting PMOS, a strong gate discharge and a bottom-plate pull-down that
starts only after the gate has fallen fixed it.

## Connecting PMOS stuck on at ff_hot

The keeper XMpkeep held PGATE low, so XMconn stayed on in hold and the switch gate stopped at
0.82 V. A weaker keeper against a stronger discharge path fixed it.

## Boost charge leaked at 125 C

XMpoff at 2/0.15 um leaked BOOST into BOTTOM, the gate fell 42 mV over the long reference
track, and the switch alone settled 0.62 mV short at ff_hot. XMpoff is now 0.42/0.3 um.

## BOTTOM below VSS at the start of a track

BOTTOM was released before the gate had risen and went to -0.25 V at VIN 0, tt, which put
2.05 V across XMpon. TRKBD now falls slowly into a 53 fF MIM load.

## Pedestal of the wide switch

A 20 um switch gave a pedestal of -8 to -14 mV, and with the stronger boost its Ron had fallen
to 76 Ohm. The switch is now 11 um (136 Ohm at ss_hot, VIN 1.2 V) and the compensation
capacitor from TRKB to VHOLD is 12 fF. At 11 fF the INN pedestal difference was 3.47 mV at
ff_hot, and 12 fF brings it to 2.61 mV (bench/track.sp, schematic).

## Layout of the hold block

The first drawings of bh_hold (layout/core.py) failed Magic and KLayout DRC twice. A met1 drain
bridge ended below the top of its drain column and left a 0.12 um notch beside the plate's via
pad (met1.2), so each bridge now reaches the higher column top. A riser placed 0.07 um from its
plate's own met2 track merged two via1 cuts into one long cut (via.1a_b), so a riser now sits
exactly on the plate's track or at least 0.5 um away. The first grid chooser left 18 spare
cells, which did not fit on the bottom row where the spare dummies must sit for the VHOLD
straps to reach the top; only grids whose spares fit on half the bottom row are now taken. PC0
has an odd unit count, and its lone unit was first paired with another bit's unit, which moved
PC1's centroid by 2.4 um. The lone unit now goes to the first pair of its group, and its mirror
cell to Ch.

## Plate settling on the drawn arrays

On the extracted bh_hold the worst plate was 0.144 mV from its rail 40 ns after a move at tt,
against 0.05 mV, and 0.54 mV at ss_cold (plate bench, the first comparator front end). The drawn
plate wiring was 5 to 190 times the schematic's estimates (PC3 about 440 fF, PF0 29 fF), PC0's
1 um pull-up was too weak for its 21 units, and the comparator inputs of that front end let
VHOLD drift after a coarse move, which drove a current through every MIM into the driver's
on-resistance. Each pull-up is now sized with its bit's capacitance (Ron times the bit's MIM
under about 0.15 ns) and drawn as fingers of at most 10 um. The worst plate is then 0.026 mV at
ss_cold (extracted bh_hold and bh_bootsw). The block's own bench (bench/hold_array.sp, row
array_plate_settle) shows at most 0.003 mV, because it has no comparators on VHOLD.

## On-resistance of the drawn switch

The first drawn bh_bootsw had 165 Ohm at ss_hot against 138 Ohm on the schematic. Its 11 um
switch was drawn as four 2.75 um fingers, which the models' narrow-width terms make about 8 %
weaker, and the wiring on BOOST and GATE was above its estimate. Devices are now folded only
above 12 um, and the routing sits near each net's terminals, which gives 144.4 Ohm (bench
bootsw_ron, extracted, ss_hot).

## Device stress of the usual bootstrap at ff_hot

The usual bootstrap keeps every 1.8 V device within VDD in steady state, but at ff_hot VDD is
1.98 V, equal to the stress limit, so any edge that kicks a node past a rail fails the row. The
track bench (schematic) gave 2.081 V at ff_hot on the first cut: XMbot at 2.081 V because BOTTOM
dips below VSS while the boosted nodes collapse, devices on the boosted nodes at 2.00-2.03 V at
their edges, the internal clock devices at 2.017-2.030 V, and the input inverter at 2.035 V
because the kit's and2_1 output TRK undershoots VSS. Four attempts followed, each at ff_hot:

1. An extra NMOS on TRKB holding BOTTOM at the opening, with XMdly2p cut to 0.84 um: 2.071 V.
   BOTTOM's dip at the opening fell from -254 to -73 mV, and the worst device moved to XMbot at
   the track start.
2. Attempt 1 with a 2 kOhm res_high_po ahead of the input inverter: 2.069 V. The lighter TRK
   load let the and2 kick further, and XMinvn rose to 2.045 V.
3. Attempt 1 with XMbot at 4 um: 2.039 V, but holding BOTTOM while the connecting PMOS was still
   on drained the boost capacitor, so the pedestal rose to 5.3 mV and the INN pedestal
   difference to 5.4 mV. Reverted.
4. XMbot at 4 um and XMdly2p at 0.84 um alone: 2.039 V with every other ff_hot figure met. This
   was the design until the clock path went to thick oxide.

The and2_1 alone, driven as in the bench at ff_hot, undershoots VSS by 51, 17, 5.6 and 1.9 mV
and overshoots VDD by 74, 19, 6 and 2 mV into loads of 5, 30, 100 and 300 fF, so the inverter
that takes TRK sees more than 1.98 V for any load the switch can present. The remaining kicks of
20-55 mV are the Miller and channel charge of CMOS edges on nodes held at a rail.

At 1.98 V the limit equals VDD, so no 1.8 V device between a clocked node and a rail can meet it.
Every device of the clock path and of the boosted well is now a thick-oxide g5v0d10v5 device,
judged against its 5 V rating by the relief_stress rows, and only XMsw and XMin stay 1.8 V
devices. These attempts followed (track bench, ff_hot unless named):

5. The boosted-well PMOS alone on thick oxide: 2.035 V (extracted), XMpon the worst at 2.035 V.
6. The whole clock path on thick oxide at three times the thin widths (schematic): 1.847 V, but
   the slower TRKB and gate fall gave a pedestal of -4.1 mV, a spread of 0.93 mV and an INN
   difference of 5.0 mV. The kicks on the thick-oxide nodes grew to 2.11 V.
7. Wider inverter, XMdis and XMrelief (schematic): spread 0.75 mV. The switch opened halfway up
   the TRKB edge, and 16 ps earlier at VIN 1.2 V than at 0.6 V, so XCcomp's share reached VHOLD
   by the input. XCcomp on TRKBD, which rises 0.6 ns after the opening, still gave 0.64 mV,
   because the body effect cuts the channel charge at a higher VIN.
8. A 1 x 1 um MIM from GATE to VHOLD (XCfeed) feeds through more at a higher VIN and cancels
   that slope. With XCcomp at 3.1 x 3.1 um the schematic met every row at the four corners.
9. The drawn switch then gave switch_ron 163 Ohm at ss_hot, because the thick-oxide devices
   load GATE and BOTTOM more. A 24 x 24 um boost capacitor gives 143 Ohm.

The extracted track bench now gives these figures:

| Corner | device_stress | relief_stress | pedestal | spread | INN difference | settle |
|---|---|---|---|---|---|---|
| tt | 1.908 V | 2.914 V | 1.57 mV | 0.13 mV | 1.68 mV | 0.061 mV |
| ss_cold | 1.770 V | 2.729 V | 0.83 mV | 0.42 mV | 1.08 mV | 0.320 mV |
| ss_hot | 1.716 V | 2.660 V | 1.45 mV | 0.23 mV | 1.29 mV | 0.336 mV |
| ff_hot | 1.874 V | 2.899 V | 0.73 mV | 0.16 mV | 2.13 mV | 0.082 mV |

The thick-oxide devices see 2.02-2.08 V at ff_hot, XMdly1n and XMdly2n the most.

## Boosted well without hvi

BOOST reaches 2.83 V at VIN 1.2 V and 3.41 V at VIN 1.8 V (track bench, tt, extracted), but the
first drawn switch put its three PMOS on BOOST in a plain n-well of 1.8 V devices. The kit asks
every n-well above 1.8 V to be enclosed by hvi and spaced 2.0 um from other n-wells, and its
KLayout deck finds a high-voltage well only by hvi, so the check passed. XMtop, XMconn and XMpoff
are now pfet_g5v0d10v5, and the layout gives a well of thick-oxide PMOS its own hvi, 0.33 um of
n-well around its diffusions, 0.8 um to the next p-tap and at least 2.0 um to the next n-well.
The VDD well of the clock path is drawn the same way. Magic's full DRC style, which checks the
high-voltage well spacing, and KLayout find no error, and LVS matches.

## Input charge of the preamplifier pair (R14, R15)

The first preamplifier put its lvt pair straight on VHOLD, so each pair drew a charge that
depended on its side of the tap, and its tail relaxed for microseconds after the held value
moved. Each input now drives its own NMOS lvt follower with its body on its source, sunk from a
shared bias. The input capacitance is then 2.57-2.65 fF from 0.76 to 1.25 V at tt, and the fine
step at 0.76, 0.90 and 1.04 V differs by at most 1.4 % (plate bench, tt, ss_cold and ff_hot).
Ch grew from 136 to 416 units, because the comparators no longer load VHOLD.

## PMOS StrongARM stalled at ss_cold

The followers shift the preamplifier outputs near VSS, so the latch takes them on PMOS gates.
With regular-VT cross-coupled devices both outputs sat near 0.5 V at ss_cold, because the two
thresholds exceed 1.62 V. cmp_speed read 35.8 ns and the offset sigma 9.9 mV there. lvt
cross-coupled devices decide 1 mV in 2.75 ns.

## Bias loop cycled

A resistor across the beta multiplier's diode inside the loop put the loop gain near 1, and a
start-up sense NMOS sat at its threshold, so the generator cycled (G swinging 0.52-0.55 V in a
scratch transient at tt) and VHOLD wandered by 0.8 mV from cycle to cycle in the plate bench
(row_drift 1.03 mV at tt). R2 moved to a separate branch outside the loop, and a strong lvt
start-up sense holds SU clear of its threshold. row_drift fell to 0.047 mV.

## Bias too slow at power-up

The first output, 2 uA into about 2 pF of mirror gates, needed about 1 us. An 8 uA output and
smaller mirrors gave bias_startup 0.23 % at tt, but at ss_cold the regular start-up device
needed SU near 0.9 V, the loop started only at VDD 1.35 V, and NB charged 3.4 pF of gates past
the end of the ramp: 7.5 %. An lvt start-up device and sinks of a quarter of the gate area give
0.21 % at ss_cold.

## Larger followers bent the fine step

Followers of 24 um2 and a 48 um2 pair, sized for offset, reached an offset sigma of 3.34 mV at
ss_cold, but the 1.1 uA followers slewed the larger pair gates, and step_linearity rose to
3.5 % (5.2 % with lower-overdrive sinks) and plate_settle to 0.16-0.20 mV at tt. They were
reverted.

## Power of the follower front end

With a 2.2 uA PB branch, a 2.2 uA tail and a 4x bias output the channel drew 336 uW at tt
against 300 uW. The PB branch and the tail now take 1.1 uA each through a 1:1 mirror, poly
loads of about 900 kOhm keep the preamplifier gain near 8, and the bias output is 3x. The
channel draws 278 uW at tt (power bench, schematic comparators, extracted core).

## Offset against start-up at NB

Quartering the sinks' gate area let NB start within a sample at ss_cold, but the sinks' current
mismatch reaches the input through the followers as n UT dI/I. In a DC Monte Carlo of one
comparator (20 seeds, ss_cold, a scratch deck) the follower stage's own mismatch rose from
2.58 mV to 3.98 mV, and the offset bench gives 4.84 mV at ss_cold and 6.56 mV at ff_hot with
40 samples, against 3.5 mV. The conflict is open (signoff/pending).

## Bias spread at ff_hot

The tails ran 34 % above typical at ff_hot and 21.6 % below at ss_cold with no mismatch, and
36-57 % off with mismatch at ff_hot (bench/bias_spread.sp, 10 samples). A DC operating-point
deck found three causes. The NB diode (3.2/3 um) fed each comparator's 0.75/3 um mirror, so
narrow-width effects moved the ratio by +16 % at ff_hot and -15 % at ss_cold. The CTAT diode
ran in strong inversion, so every term of the generator scaled as 1/R of res_high_po, which
moves -15 % and +14 % at the resistor corners. The PMOS tail mirror of 2 um2 gave 6.6 % sigma
within one sample. The NB diode is now five units of the comparators' mirror geometry, the CTAT
diode runs in weak inversion, the PTAT share was recentred, and the tail mirror is 6/3 um. The
worst tail over 10 samples is then 24.4 % off at ff_hot. The larger PB gates slow the start-up
(bias_startup 0.49 % at ss_cold against 0.21 %), the channel draws 292 uW at tt, and the offset
run at ff_hot gave 7.34 mV against 6.56 mV, partly because the added devices shift the
mismatch draws, which was not separated.

## INN pedestal of the drawn switch

The compensation capacitor was tuned on the schematic switch with the earlier comparators. On
the extracted switch with the follower comparators the VHOLD pedestal is -2.3 mV at ff_hot
while the INN pedestals are +0.3 to +1.6 mV, so the difference was 3.75 mV against 3 mV, and at
ss_cold the order is reversed. XCcomp is now 14 fF (2.53 x 2.53 um), which gives 2.66 mV at
ff_hot and 2.61 mV at ss_cold (track bench, extracted switch and hold).

## Settling at ss_hot with the first follower sinks

With the first follower sinks (1.5/6 um on a heavy NB) the held value after a 40 ns track sat
0.82 mV above the one after a 140 ns track at ss_hot. A scratch deck with the follower sources
saved showed them 10.8 mV further behind VHOLD at the end of the short track, and their
gate-source charge lifted VHOLD in track and in the hold. The gate overdrive of the switch
differed by only 4 mV between the two tracks. The lighter sinks and NB cut the figure to
0.20 mV, most of which is the bench's 1 kOhm source into about 4 pF.

## A dead bias passed its start-up figure

With the start-up device left out, the generator stayed at zero current on the 1 us ramp, and
the bias bench compared a zero tail at sample 2 with a zero settled tail: 0.85 %, inside the
1 % row. The bench now counts a settled tail below half the typical current as a failed start,
and the planted fault (tests/faults/bias_no_startup.patch) reads 100 % at every corner.

## A dead d_cosim load hung the unit tests

The unit test that gives d_cosim an absolute mixed-case path passed when run by hand, but in a
fresh clone with an empty HOME and no standard input ngspice kept waiting with no output after
"Unable to open input file", and the test run hung for over ten minutes. run_ngspice now kills
a run that outlives its time and fails it, with standard input closed; the test allows 30 s.

## Where the offset comes from

`make offset-split` runs bench/offset_split.sp on 20 samples at tt and ff_hot (schematic). Each
run takes the preamplifier's own offset from a DC sweep of INP with CLK low, and the whole
comparator's offset by the offset bench's search, on the same mismatch draw. On the comparator
with the 12 um2 lvt pair, the preamplifier gave 6.81 mV sigma and the whole comparator 6.74 mV
at tt, and what the latch stage adds (whole minus preamplifier, per sample) was 1.42 mV. At
ff_hot the preamplifier gave 6.89 mV, the whole comparator 7.53 mV and the latch stage 5.15 mV.
The preamplifier pair, its followers and their sinks therefore set the offset at tt, and the
latch stage only at ff_hot (see "Decision kick at ff_hot"). An earlier note put 4.1 mV on the
latch at tt; that figure came from referring the whole offset through the gain and was wrong.

## Offset redesign

Each attempt below is the offset split (bench/offset_split.sp, 20 samples, schematic), with the
decision time and hysteresis from cmp_speed at ss_cold. Tail current doubles to 2.5 uA through
two tail units, the loads halve, and the sinks run 1.5 units, so the gain stays near 9 at tt.

| attempt | tt whole | ff_hot whole | ff_hot latch stage | ss_cold decision | hysteresis |
|---|---|---|---|---|---|
| pair 28/3, followers 20/1.5, sinks 2.25/6, res_high_po loads | 2.53 mV | 3.45 mV | 2.33 mV | | |
| the same with 20 fF MIM on OP and OM | 2.53 mV | 3.23 mV | 2.12 mV | 2.89 ns | 5.2 mV |
| latch pair 4/0.5 | | 3.60 mV | 2.48 mV | | |
| latch tail 1/0.5 in place of 4/0.15 | | 2.82 mV | 1.53 mV | 4.80 ns | 0.66 mV |
| latch tail 2/0.5 | | 2.95 mV | 1.80 mV | 3.94 ns | 0.57 mV |
| latch tail 2/0.5, cross-coupled pair twice as wide | | 2.71 mV | 1.45 mV | 5.52 ns | 1.63 mV |
| the same, four times as wide | | 2.65 mV | 1.31 mV | 9.21 ns | 1.19 mV |
| pair 28/4, followers 26/1.5, tail 2/0.5, PMOS cross pair 8/1 | 2.26 mV | 2.58 mV | 1.62 mV | 4.46 ns | 2.06 mV |
| the same with res_xhigh_po loads 0.35/60 | 2.77 mV | 2.72 mV | 1.23 mV | 5.31 ns | 0.06 mV |
| latch tail 3/0.5 (the design) | | 2.90 mV | 1.48 mV | 4.33 ns | 0.09 mV |

The MIM capacitors held OP 0.27 V below TAIL through the clock edge at ff_hot (a scratch
transient without mismatch), but the slower outputs kept part of the previous decision, so they
were dropped. The poly loads of res_high_po have the same effect through their own substrate
capacitance. The lower latch overdrive of a weaker latch tail cut the latch stage's share at
ff_hot, which is where it grew, and the wider PMOS cross pair cut it further. The offset bench
(bench/offset.sp, 40 samples, schematic) gives 2.44 mV at tt, 2.40 mV at ss_cold, 2.72 mV at
ss_hot and 2.77 mV at ff_hot.

## Decision kick at ff_hot

flash_kick read 8.28 mV at ff_hot and about 1 mV elsewhere, largest at the lowest held level.
A scratch run of the first two staircase samples at ff_hot with the comparator nodes saved shows
the path. In reset the PMOS StrongARM's tail node LT discharges through the latch pair into the
reset drains, to 0.44-0.73 V at ff_hot, and when CK_CMP rises it jumps to 1.89 V in 0.3 ns. The
latch pair's gate capacitance carries that step into OP and OM (+0.3 to +0.6 V), the pair's
drain capacitance carries it to FP (+23 to +31 mV), and the 15 follower gates carry it to VHOLD,
which peaks 8.7 mV up 0.2 ns after the edge and relaxes within about 5 ns. At ss_cold LT stays
higher in reset and the step is smaller. The codes of every sample are right, and the move comes
after each decision has started, but it is the same for the wobble row and the ramp only as far
as it depends on the held level alone. A 50 fF and a 200 fF MIM capacitor from the pair's TAIL to VDD were tried in the same scratch
run (first two samples, ff_hot, the nodeset below in place): the kick of the second sample stayed
at 8.50 and 8.53 mV against 8.51 mV, so the step reaches FP through the pair's drain capacitance
and not through TAIL. Not yet mended: a neutralising capacitor from CLKB would cancel the kick at
one corner only, because LT's step is 1.2-1.45 V at ff_hot and far smaller at ss_cold, and a keeper
on LT draws current through the latch in every reset.

With the enlarged preamplifier, the 450 kOhm loads and the weaker latch tail, OP stays 0.19 V
below TAIL through the edge at ff_hot (scratch transient, no mismatch), and flash_kick reads
3.68 mV at ff_hot with no code errors (schematic). This is still above 2 mV. The larger
followers put more gate charge on VHOLD, which was not separated from the smaller step.

## Preamplifier loads without their temperature coefficient

The preamplifier loads are res_xhigh_po, whose body resistance ngspice evaluates as a
voltage-dependent expression, so the model's temperature coefficients (tc1 about -2.5e-3/K, tc2
2.7e-6/K2 from 25 C) are lost and every corner simulates the loads at their 25 C value. In
silicon they are about 22 % lower at 125 C and 17 % higher at -40 C. A scratch check scaled the
two loads' length by that factor (93.6 um at 125 C, 140.6 um at -40 C, in place of 120 um): the
preamplifier gain falls from 7.15 to 6.11 at ss_hot and from 6.43 to 5.62 at ff_hot and rises
from 9.12 to 11.8 at ss_cold (DC and .ac of one comparator at tt mismatch-free), and cmp_speed
reads 3.83 ns at ss_cold (3.25 ns without the scaling), 2.84 ns at ss_hot and 1.70 ns at ff_hot,
with hysteresis below 0.1 mV, so cmp_decision keeps its margin. The latch's share of the offset
grows by about 15 % at the hot corners, which the open offset_sigma row does not yet include.
res_high_po loads of the same value (985 um long) were tried in the same deck: their substrate
capacitance cuts the preamplifier's bandwidth from 27 MHz to 8.4 MHz at tt, too slow for the
10 ns between the hold and the decision, so the xhigh loads stay.

## False operating point of the preamplifier loads

The flash_kick bench took 872 s at tt against about 200 s at the other corners. ngspice's
`rusage` showed 15 Newton iterations a time point during every track phase when VIN was below
0.8 V, against 4 at 0.9 V. With the comparator nodes saved, comparator 1's OP sat at
-1.07e9 V and its tail below VSS from the first operating point on: the voltage coefficient of
the res_xhigh_po model admits a false solution there, and the comparator was dead for the whole
run. bh_cmp now sets `.nodeset v(OP)=0.5 v(OM)=0.5`, which every bench inherits. The first 50 ns
at VIN 0.72 V then take 3.9 iterations a point, OP stays at 0.22-0.51 V, and the whole tt run
takes 146 s with the same figure (1.13 mV).

## Calibration error on bubbles and narrow bins

The model bench at the four corners with 20 samples each (`signoff sim signoff/bolsterhold.toml
model -j 2`) gave cal_error from 0.030 to 0.070 LSB on 74 of 80 runs and six misses of 0.20 to
0.70 LSB. Two causes, each read from the failing runs' tables:

- Sample 11 missed at every corner (0.20-0.35 LSB): comparator 2 trips 3 mV below comparator 1,
  and the true levels were taken in comparator order. The ones counter's code k changes where
  the k-th lowest trip is crossed, so the true levels are now sorted; sample 11 then reads
  0.053 LSB at tt and 0.041 LSB at ss_cold.
- tt sample 7 and ff_hot sample 19 (0.57 and 0.70 LSB) raised FAIL and kept the nominal table:
  two trips lie 0.34 mV and 0.03 mV apart, so every row that contains that bin saw no position
  with its code, and the estimation took a sum of zero as a failed calibration. Such a bin is
  measured, not missing: only a bin that no row contains is a failure.

## Sequencer through the stock flow

- Yosys's own reader refused `return` in a function (a trial synthesis), so the flow reads the
  RTL with slang (SYNTH_HDL_FRONTEND).
- The platform's lib folder holds only the typical Liberty, and the first run stopped at
  synthesis looking for the slow one. The slow and fast views come from the kit's
  sky130_fd_sc_hd/lib.
- This OpenROAD has no `sta::worst_slack_corner`, and report_checks takes `-scenes`; the
  readback uses `sta::worst_slack -corner C -max/-min`.
- Icarus refused a procedural assignment to an array word that is also continuously assigned
  (the fixed T'_1 and T'_15), and warned on constant selects in always blocks; the table is
  joined with continuous assigns.
- The first reset test's rising code never contained bin 1, so its calibration failed quietly;
  the cycle count (1041 against 1853) showed it, and its stimulus now starts row 0 at code 0.
- The first datapath (per-bin registers addressed at random, 14 adders, a 27-bit divider) gave
  4,765 cells, and the flow took 27 minutes and 48.7 CPU-minutes on two threads: pin access
  about 5 CPU-minutes and each detailed-route iteration about 8. Bin rings, one adder for the row
  sums, one 12-bit divider and fewer cell types give 2,215 cells and 13.3 CPU-minutes (8:05 on
  two threads), still above the plan's 5. A denser floorplan (50 %, density 0.65) was slower.
- OpenROAD matches only `*` and `?` in DONT_USE_CELLS, so bracket patterns that Yosys honoured
  let the resizer place the excluded drive strengths; each is spelled out.

## Sequencer's converting power and output timing

Each figure here comes from the flow bench (`sh flow/run.sh`) on the routed bh_seq, its power at
tt from the logic bench's CONVERT stretch.

- With every register but ERR, OVR and start_seen behind one sky130_fd_sc_hd__dlclkp, trk_en
  came from the gated tree, 2.12 ns of clock and 1.38 ns of dfstp_1 at ss_n40C_1v60, and missed
  its 4 ns budget by 0.32 ns. trk_en, C and F now have a clock gate of their own, and trk_en
  arrives 3.29 ns after the edge (slack 0.215 ns).
- report_power with a dump of the RTL gave 311 uW in CONVERT. Only the ports and the gate's pins
  matched the netlist, so OpenSTA let every other register toggle at its default rate. The flow
  now runs the logic bench on the routed netlist and reads the activity of every pin.
- In zero-delay simulation the routed netlist failed 15,971 of the bench's 42,398 checks,
  because registers at the end of the longer gated tree sampled the new value of registers on
  the short free tree. With the kit's unit delay on its flip-flops (UNIT_DELAY) every check
  passes.
- The bench's code source drives CODE unknown for 14 ns of every sample, so each bit changed
  four times a sample in the dump and the power read 94 uW. The source keeps CODE known through
  the activity stretch, which gives 35 uW.
- The clock tree builder matched the free clock to the gated trees with ten delay buffers,
  11 uW that run while converting. With -no_insertion_delay and clkbuf_4 and clkbuf_8 only, the
  converting power is 20.3 uW with the codes stepping across the window (21.2 uW with random
  codes, a run outside the bench).

## Model parameter bench

- The first parameter bench took 60 s a run against 15 s: about 13 ms of set-up for each MOS
  with the kit's mismatch, a 0.5 mV DC sweep of 16 s and 16 .ac runs each repeating its
  operating point. The encoder and the comparators' SR latches are left out of its decks, bits
  and clocks arrive through 50 Ohm, and fewer points are taken: 17-22 s a run, 36-38 s under
  load at ss_cold, still above the plan's 15 s.
- Under signoff's start-up file (ngbehavior=hsa) every DC sweep point restarted gmin stepping,
  and one point at VHOLD 0.815 V put every preamplifier output near 1e9 V. A rising and falling
  transient ramp replaced the DC sweep (each trip is the mean of the two crossings, which
  cancels the preamplifier's lag), and the sweep reader refuses values outside the supplies.
- The .noise operating point of one sample put comparator 8's OM at -1.07e9 V, so the noise
  read 522 mV rms; OP and OM now start from a nodeset and the bench checks that they lie inside
  the rails.
- The switch-and-hold run at the default reltol put the pedestals up to 0.8 mV off a reltol 1e-5
  run; it runs at reltol 1e-4, within 50 uV of that reference.
- The first planted model fault (one fine group moved from bit 5 to bit 4) left the span at 63
  units and moved cal_error only to 0.244 LSB, because the count-based estimate absorbs a moved
  group. The fault leaves a group on VSS instead, which model_fine_span catches at 3.52 LSB.

## Thick-oxide bootstrap against the hold ripple

The thick-oxide bootstrap (attempts 5-9 of "Device stress of the usual bootstrap at ff_hot",
and the faster TRKBD of "Hold node still moving at the decision") met device_stress at every
corner but broke hold_ripple, a row met before: the hold bench (extracted core, old comparator)
read 1.30 mV at tt and 0.53 mV at ff_hot for the thick-oxide switch as first drawn, 1.245 mV at
tt with the faster TRKBD, and 0.95 / 0.53 mV with XCcomp moved back to TRKB. The slow
thick-oxide clock path moves the opening edge, and XCcomp's charge with it, by tens of
picoseconds with the ripple, while VHOLD still slews at the start of the 50 ns window. The
bootstrap of the usual topology with 1.8 V devices is therefore kept. device_stress stays open
at ff_hot (2.034 V), and so does the boosted well's high-voltage rule, because a well above
1.8 V needs devices rated for it, which are the thick-oxide ones that broke the hold ripple.

## Model against the channel on its own parameters

The agreement model first took its fine step and held level from the channel run itself, so it
never tested the parameters that cal_error uses. It now runs on the parameter bench's figures,
made on the channel's netlist at the same corner without mismatch, and model_row_error compares
the transition positions of the two rows. The first run (`signoff sim signoff/bolsterhold.toml
channel --corner tt`, extracted core) gave model_row_error 0.42 mV against 0.3 mV, every
transition of the model early. Two causes were found:

- The parameter bench took each trip with INN on its ladder tap, while the flash decides against
  an INN sampled with its own pedestal. The bench now samples the taps with the channel's tap
  clock in its switch-and-hold run and moves each trip by its INN pedestal. The model's trips
  then lie within 0.21 mV of the trip bench's at tt, against +0.32 mV at T1 and -0.91 mV at T15
  before.
- The model held 0.30 mV higher than the channel at every step of the row. Every leaf bench puts
  a 20 fF wire estimate on VIN, and bh_channel had none; that capacitor takes the switch's charge
  differently and raises the pedestal from 0.85 to 1.09 mV (the parameter bench's transient alone,
  with and without it). bh_channel now carries the same estimate.

The rerun gave model_row_error 0.126 mV and model_agreement 1.29 mV at tt.

## Hold node still moving at the decision

With the bootstrap's clock path on thick oxide, the channel (`signoff sim
signoff/bolsterhold.toml channel --corner tt,ss_hot`, extracted core) showed VHOLD still moving
at the decision: 9 mV below its final value 1 ns after CK_TRK fell, then rising 1.3 mV between
5 and 9 ns after the opening at tt and 0.4 mV between 9 and 10 ns at ss_hot. XCcomp returns the
channel charge from TRKBD, and TRKBD rose slowly through the 2 um thick-oxide PMOS XMdly2p
behind the 1 um XMdly1n, so the model's held value (6 ns after the opening) lay 0.4 mV above the
channel's at tt and 2.6 mV below it at ss_hot. XMdly1n at 4 um and XMdly2p at 8 um let TRKBD rise
within 2 ns: VHOLD then lies within 20 uV of its final value 4 ns after the opening at tt and
within 80 uV after 6 ns at ss_hot (the parameter bench's switch-and-hold run, schematic). The
faster edge raised the pedestal, and inn_pedestal read 3.17 mV at ss_cold, so XCcomp went from
3.1 to 3.0 um square: inn_pedestal 2.67 mV at ss_cold and 2.82 mV at ff_hot, pedestal 2.29 mV
and device_stress 1.897 V at worst (track bench, four corners, extracted switch).

## Model row error at the other corners

After the INN pedestal and the input wire estimate (previous section), model_row_error was
0.13 mV at tt but 0.49-0.68 mV at the other corners (`signoff sim signoff/bolsterhold.toml
channel --corner ss_cold,ss_hot,ff_hot`, extracted core, the 580 Ohm ladder). Each cause was
traced on the same netlists:

- The channel ran at ngspice's default reltol of 1e-3. A 400 ns cut of the channel deck at
  ss_hot held 0.26 mV lower than the same cut at 1e-4; at 3e-4 it came within 13 uV. The channel
  now runs at 3e-4.
- The parameter bench read its pedestal in the first track after the operating point, which at
  125 C lay 0.2-0.45 mV off a clocked circuit's. Its switch-and-hold run now tracks every 100 ns
  with the comparators deciding at 52 ns and reads the pedestal from the second sample on.
- The INN at the decision depends on what the comparators decided in the sample before, because
  the middle of the 1.2 kOhm string keeps part of their kick through the next track at ss_cold
  and ss_hot. The trip bench decides each comparator at its own trip, where its kick is small; the
  flash, and the parameter bench, decide most comparators far from their trips. At ss_cold (trip
  bench deck with every tap saved) the trip bench's INN at the decision lay -0.35 to +0.24 mV
  from its still tap, the parameter bench's -0.54 to -1.71 mV after every comparator decided low.
  Three ways of taking the INN were run on the netlists of the four channel runs (model trips
  against the trip bench's, worst of 15):

  | INN taken | tt | ss_cold | ss_hot | ff_hot |
  |---|---|---|---|---|
  | 6 ns after TS falls, against just before (no decision before) | +0.21 mV | +1.73 mV | +1.61 mV | -0.37 mV |
  | mean after every comparator decided low and high, against the still tap | -0.21 mV | -1.20 mV | -0.74 mV | -0.43 mV |
  | at the first opening after the operating point | -5.75 mV | run refused (-28.7 mV) | | |

  The second is kept: it stands nearest the flash's own pattern, in which the comparators above
  the held value decide low.

With these, the channel at the four corners (old comparator, 1.2 kOhm ladder, extracted core)
held within 0.05-0.2 mV of the model at the row's first step, and model_row_error read 0.09 mV
at tt, 0.86 at ss_cold, 0.87 at ss_hot and 0.55 mV at ff_hot, every excess from the trips of the
transitions in the row. The row stays open: the channel's side takes its trips from the trip
bench, whose decisions do not kick the ladder as the flash's do.

## Bench run times

- ngspice lowers trtol to 1 in a deck with XSPICE devices, so the channel took small steps;
  `set xtrtol=7` with a 5 ns step limit keeps its held values within 56 uV of a reltol 1e-4
  reference, against 62 uV before. A 10 ns limit changed two code reads in 16 cycles, and
  `.option bypass=1` moved the held values by 122 uV; neither is used.
- A TSTEP of 0.1 ns in the encoder and power benches also capped the internal step; a separate
  step limit keeps the measures' grid and cuts those runs five to seven times.
- KLU slowed the plate deck (over 4.5 minutes for 300 ns against 57 s), and Gear rejected more
  points; the plate bench keeps the default solver.
- A trip search with all eight decisions in one run, each source moved by a charge store after
  every decision, took 49 s at tt, but the held input remembered the previous decision by about
  50 uV and moved two trips by 0.2 mV; the search keeps one run a step, with the sources
  altered in place.

## Rows the offset redesign broke

The first offset design met offset_sigma at every corner but broke power (398.7 uW at tt),
bias_startup, step_linearity and row_drift at ff_hot, plate_settle at ss_cold and flash_kick at
ff_hot. The second round ("Comparator power and its sink bias" and "Decision kick and FP
settling, second round") gives the following on the schematic, one bench run a corner list.

| row | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|
| offset_sigma (40 samples) | 2.60 mV | | | 3.36 mV | offset bench, ff_hot with the dummies, tt without |
| flash_kick | 1.17 mV | 1.37 mV | 2.09 mV | 1.90 mV | flash_kick bench |
| step_linearity | 2.01 % | 2.27 % | | 1.94 % | plate bench without the dummies |
| row_drift | 0.88 mV | 0.25 mV | | 5.17 mV | plate bench without the dummies |
| plate_settle | 0.014 mV | 0.013 mV | | 0.023 mV | plate bench without the dummies |
| power | 293.7 uW | | | | power bench |
| bias_startup | 95.1 % | 97.0 % | 84.4 % | 36.2 % | bias bench without the dummies |
| bias_slow_start | 0.0004 % | 0 % | 6.41 % | 0.0001 % | bias bench without the dummies |
| bias_loop_settle | 79.0 ns | 94.6 ns | 196 ns | 54.4 ns | bias bench without the dummies |
| cmp_decision | 2.23 ns | 4.06 ns | 3.55 ns | 2.00 ns | cmp_speed bench |
| hysteresis (no row) | 0.73 mV | 0.38 mV | 3.49 mV | 2.22 mV | cmp_speed bench |
| noise estimate (no row) | 0.31 mV | 0.25 mV | 0.39 mV | 0.42 mV | cmp_noise bench |
| trip_end_shift | | | | 0.42 mV (worst) | trip bench, drawn hold and switch |
| inn_history | 0.053 mV | 0.62 mV | 2.30 mV | 0.44 mV | taps bench, drawn hold and switch |
| track_settle | | | 6.07 mV (worst) | | track bench, schematic, 1.12 mV the least |
| pedestal_spread | | | 5.10 mV (worst) | | track bench, schematic, two corners outside |
| inn_pedestal | | | | 2.31 mV (worst) | track bench, schematic |

`make offset-split` (20 samples, schematic) gives a preamplifier offset of 2.72 mV and a whole
comparator offset of 2.81 mV at tt, with 1.07 mV added by the latch stage, and 2.85, 3.32 and
2.05 mV at ff_hot. The hysteresis at the hot corners was 1.35 and 2.15 mV (ff_hot and ss_hot,
cmp_speed bench) on the design with the 0.34 uA PB branch and no dummies, and its cause is not
yet known. The first offset design gave 0.09 mV at ss_cold.

The dummies touch neither the bias nor, in a scratch plate run at tt (2.00 %, 0.88 mV,
0.015 mV), the plate rows. Still open are row_drift at tt and ff_hot, flash_kick at ss_hot, the
bias rows, the hysteresis at the hot corners, inn_history at every corner, and track_settle and
pedestal_spread. The last three were not run on the first offset design after the merge, so
how much of them this comparator causes is not known. The track bench failed on the drawn
switch because build/layout predates the merged bootstrap, so it ran on the schematic. The tail reaches only 5 % of its value at the
second sample of the 1 us ramp at tt. PB (0.65 uA into about 0.4 pF of mirror gates) and NB,
which now carries about a sixth of its earlier gate load, were not separated as its cause. The drift needs FP to settle faster than its weak
inversion follower allows at 1.04 uA with the 84 um2 pair, and the power row leaves no room for
more sink current.

## Comparator power and its sink bias

The first offset design drew 19.1 uW a comparator at tt (a scratch copy of the cmp_speed deck,
second sample), against 11.9 uW for the first follower comparator. Its static current was
8.3 uA, because the 2.25/6 um sinks ran 2.26 uA each and not the 1.65 uA their geometry
suggested, and the PB branch burnt 1.25 uA to bias the tail. The comparator now biases its sinks
from a local diode (XMDS), fed with 0.17 uA by XMPS from PB, so NB drives only XMBP's gate. The
sinks (1.5/10 um) run 1.04 uA at tt with 0.23 V of overdrive, so their mismatch reaches the
input as about 0.4 mV. The pair shrank to 21/4 um (84 um2) and the followers to 20/1.5 um
(30 um2).

A PB branch of 0.34 uA (XMBP 0.75/12 um) gave 286.3 uW in the power bench at tt, but PB then
settled so slowly that bias_loop_settle read 102-437 ns and bias_slow_start failed at three
corners (bias bench, schematic). The branch now runs 0.65 uA (XMBP 0.75/6 um, XMPB 2.35/3 um),
and the comparator draws 14.0 uW at tt in the scratch deck. An unconnected half of the sink
diode, left on NS by an edit, turned out to hold the plate rows. Without it the plate bench gave
step_linearity 3.69 %, 3.47 % and 5.70 % at tt, ss_cold and ff_hot. XMDC (1/7 um) now
decouples NS with about 60 fF, and step_linearity reads 2.01 %, 2.27 % and 1.94 % (schematic).

## Decision kick and FP settling, second round

With the smaller design the kick did not change (flash_kick 3.71 mV at ff_hot, 1.08 mV at tt,
schematic), and row_drift at ff_hot rose to 3.68 mV against 1.32 mV before. A scratch copy of
the plate deck at ff_hot with comparator 8's nodes saved shows the cause of the drift. After the
coarse move at 695 ns, FP still rises from 0.767 V at the first decision (749 ns) to 0.7765 V at
850 ns with a time constant of about 25 ns, and VHOLD follows it through the followers' gate
capacitance by 3.6 mV. The follower runs in weak inversion, so the time constant is its gate load
times n UT over the sink current. Halving the pair (10.5/4 um) or the followers (10/1.5 um) each
cut the drift to 1.19 mV in the same deck, so the two loads share it about equally. The trials
below are scratch copies of the staged bench decks with only the comparator changed (ff_hot,
schematic, no mismatch) unless a run is named. The rows marked NS open were made without NS
decoupling and do not show the dummy's effect on the plate rows.

| trial | flash_kick | row_drift | step_linearity | other |
|---|---|---|---|---|
| pair 10.5/8 um, same area, TAIL 0.13 V higher | 2.62 mV | | | |
| the same with 40 fF MIM on FP and FN | 2.32 mV | | | |
| pair 10.5/8 um with its n-well on TAIL | 26.5 mV | 15.5 mV | 3.03 % | |
| PMOS dummy of XLP's size on OP and OM, channel on CLKB | 2.19 mV | | | |
| dummy of half XLP's width | 1.85 mV | | | |
| half dummy with the pair 10.5/8 um | 1.76 mV | | | |
| half dummy, sinks 1.3 uA | | 2.17 mV | 1.90 % | |
| half dummy, sinks 1.5 uA, NS open | | 1.57 mV | 3.53 % | tt: 0.38 mV, 2.17 %; 15.5 uW a comparator |
| the same with the cross pair 4/1 um | | | | offset bench 3.57 mV at ff_hot (40 samples), power bench 298.1 uW at tt |
| tail 1.25 uA, loads 0.35/120 um, sinks 1.6 uA, NS open | | 1.03 mV | 7.29 % | hysteresis 0.92 mV at ss_cold |
| the design: half dummy, NS decoupled, PB branch 0.65 uA | 1.89 mV | | | tt: 0.88 mV, 2.00 % |

The dummy takes back the charge that the latch pair's channel puts on OP and OM when LT rises,
and so keeps them clear of TAIL at ff_hot. It raised the offset at ff_hot from 3.07 to 3.25 mV
on the design with the slow PB branch (offset bench, 40 samples). The trial with the n-well on
TAIL was dropped without finding its cause. The pair's drain junctions to that well would
conduct if OP jumped more than a diode drop above TAIL, which was not checked. A regular-VT pair
of 10/3 um (30 um2) would match as well as the lvt pair at a third of its gate area, but at
ss_cold its tail starved (22 nA at a 1.06 V input in a DC operating point). Sinks that settle FP
in time at ff_hot cost more than the power row allows with the 8/1 um cross pair, and the 4/1 um
cross pair loses the offset row, so row_drift at ff_hot stays open.

## Comparator kept after two redesigns

Neither redesign above is in ip/bh_cmp.sp, which keeps the comparator with the 12 um2 lvt pair.
The first met offset_sigma at every corner but took the channel to 398.7 uW and broke
bias_startup, step_linearity, row_drift, plate_settle and flash_kick. The second met offset_sigma
(2.60 mV at tt, 3.36 mV at ff_hot), power (293.7 uW), step_linearity and plate_settle, but broke
row_drift (0.88 mV at tt, 5.17 mV at ff_hot), bias_startup at every corner, inn_history at every
corner, track_settle (1.12-6.07 mV) and flash_kick at ss_hot (2.09 mV). Both come back to the
same trade: the pair's area that matching asks for (84-112 um2 of lvt gate) is a capacitance
that the followers must slew after every move of VHOLD, and the follower current that would make
FP settle within a sample does not fit the power row with the bias and ladder that the channel
needs. offset_sigma and flash_kick at ff_hot stay open with the kept comparator's figures.

## Ladder power and tap recovery

The ladder drew 61.8 uW at tt in the power bench (580 Ohm segments, 35 uA), because its
segments had been cut to restore a 120 mV tap kick from an earlier comparator. With the input
followers the kick into each INN is about 1 mV, and the part of it that depends on the decisions
is a few microvolts. The taps bench (bench/taps.sp) flips every decision at samples 5 and 10
and compares each INN 40 ns after TS rises, one sample after the flip, with the same point once
the new decisions have repeated. The runs on the schematic with the tap switches unchanged gave:

| Segment (tt) | ss_cold | ss_hot |
| --- | --- | --- |
| 576 Ohm (2.85/3.8 um) | 0.010 mV | not run |
| 2.12 kOhm (1.41/8 um) | 0.066 mV | not run |
| 1.43 kOhm (1.41/5 um) | 0.010 mV | 0.055 mV |
| 1.20 kOhm (1.41/4 um) | 0.011 mV | 0.045 mV |

The worst taps are 5 to 8 on the rising flip at ss_hot, where the 0.52 V input step also
reaches the taps. The residual falls only slowly with the segment there, so the string is not
the whole of it. The segments are now 1.2 kOhm with the original switches, which keeps the
charge each switch injects into its INN. Two runs made while a trial bias generator was in
place (below) are left out of the table: 1.43 kOhm gave 0.028 mV at ss_cold, and 2.12 kOhm
with switches twice as wide gave 0.030 mV.

With 1.2 kOhm segments the taps bench gives 0.0026, 0.0107, 0.0451 and 0.0013 mV at tt,
ss_cold, ss_hot and ff_hot (schematic). The power bench at tt with the drawn hold array and
switch gives 260.0 uW, of which the references take 29.9 uW (17.6 and 12.3 uW).

## Bias generator scaled to its load

The generator draws 23.1 uA at tt (41.6 uW) to put 6.4 uA into five NB units. Scaling it to
15 uW was tried in scratch copies, with the bias bench at tt on the schematic:

- Every device at 0.4 of its current with its area kept (W down and L up by the square root of
  2.5), R1 and R2 2.5 times longer and two NB units gave 18.3 uW with a tail of 1.20 uA. With
  XMP5 widened to 1.02 um the tail read 1.240 uA, bias_startup 0.91 % and bias_loop_settle
  80 ns at tt, against 0.50 % and 62 ns before. Two NB units carry 2.5 uA into about 1 pF, so
  the NB pole is 2.5 times slower.
- The same with the start-up pull-up halved (four 16 um devices) left the tail 87 % short at
  sample 2 (bias_startup 86.8 %).
- Halving the loop's own current (L doubled in XMP1, XMP2, MN1, MN2 and R1) gave 15.4 uW,
  bias_startup 52 % and bias_loop_settle 293 ns, because the mirror gate P is then driven by
  half the current and carries the same gates.

None met 15 uW with the start-up and the loop settling kept, so the generator is unchanged.
The output branch wastes most of the current: the PMOS outputs carry 11.3 uA and XMN5 takes
4.5 uA of it back. A generator that makes its CTAT share without that subtraction, or an NB
node that needs less than about 50 uS to settle 1 pF within 100 ns, is still needed.

## Bias generator at 15 uW

The generator draws 23.1 uA (41.6 uW) at tt to put 6.4 uA into NB, and a third of its output
branch is current that XMN5 subtracts to make the CTAT term. A generator without subtraction
was tried and is not in the design, because no version met every bias row at every corner. Its
CTAT term is VGS/R made by a local loop: a copy of the PTAT current biases a weak-inversion NMOS
(MNA), an lvt follower (MNB) holds VGS of MNA across R2, and a PMOS diode in the follower's
drain mirrors VGS/R2 into NB beside the PTAT share. Every figure below is from the bias bench on
the schematic, with today's comparators (about 1.2 pF on NB), and the supply current is taken
from a transient of the generator with one comparator after 2.9 us.

- With a 0.6 uA core and 1/8 um lvt mirrors, two NB units took 2.5 uA and the generator drew
  5.9 uA (10.6 uW), but the core settled with a time constant of about 120 ns, set by the long
  PMOS gates on P: bias_startup 6.0 % and bias_loop_settle 242 ns at tt.
- A 1 uA core with 1.4/2.8 um mirrors settled in about 30 ns, and NB then dominated. Two units
  at 2.5 uA slewed about 1.2 pF too slowly (14.3 % with a 1.2 uA core), and three units at
  3.75 uA still have a time constant of about 45 ns.
- The supply step reached NB through P, which lagged VDD by 3.0 mV 10 ns after the step and by
  11.6 mV at the end of the ramp, because the drain of the 40 um XMN2 loads it. An lvt cascode
  (gate on G) cut these lags to 0.1 mV and 1.2 mV. A 200 fF MIM capacitor from VDD to P slowed
  P instead (bias_loop_settle 194 ns at tt).
- Gating the start-up pull-up chain by NB or by G saved 0.6 uA, but the chain's gate capacitance
  coupled the supply step onto that node (NB +0.9 mV, G +2.3 mV). Its gates are back on VSS.
- At ss_cold the follower's diode needed VSG 0.88 V at 0.8 uA (2/4 um), so the CTAT branch had no
  headroom below 1.59 V and the tail had not started at sample 2 (100 %). A 4/2 um diode and
  a 5/0.5 um follower cleared it.

A 1 pF MIM capacitor on NB then absorbed the supply kick, and a start-up path precharges NB.
SU also drives an lvt follower from VDD into NB, and the device that pulls SU down is now one
unit of the NB mirror, so SU falls only once NB sinks more than the pull-up's current. This
version draws 7.75 uA (14.0 uW) at tt and gives these figures:

| corner | bias_startup | bias_loop_settle | tail at 1.95 us |
|---|---|---|---|
| tt | 0.68 % | 5.8 ns | 1.261 uA |
| ss_cold | 0.99 % | 9.2 ns | 1.046 uA |
| ss_hot | 2.31 % | 12.4 ns | 1.071 uA |
| ff_hot | 0.70 % | 3.4 ns | 1.462 uA |

bias_slow_start stays below 0.001 % at every corner, and bias_spread at ff_hot is 29.9 % (5 of
10 samples above 25 %). The precharge ends a few millivolts late at ss_cold (NB 5 mV high at
0.95 us) and early at ss_hot (NB 10 mV low), and NB then settles with a time constant of about
70 to 85 ns against about 2.2 pF, so one release point cannot serve both corners. The tails spread
from -17 % to +16 % around typical before mismatch, because both terms scale as 1/R of
res_high_po and VGS/R2 moves with the threshold by only VT/VGS, an estimate of about 9 %
between ss and ff. A larger CTAT share does not help: moving the PTAT share from 37 % to 20 %
took ff_hot from +20 % to +16 % but ss_hot from -11 % to -15 %. The generator stays as it was
until the corner spread and the precharge release are solved.

## Bias generator with a short lvt CTAT device

The 14 uW generator of the previous section missed bias_spread because the VGS of its CTAT device
barely followed the process. A DC operating-point deck (scratch, outside the project) with the
generator and one comparator's mirror chain gave these VGS ratios between ss_hot and ff_hot at
0.5 uA, against 1.34 for res_high_po alone:

| device | W/L (um) | VGS ratio ss_hot / ff_hot |
|---|---|---|
| nfet_01v8 | 4/1 | 1.07 |
| nfet_01v8 | 1/4 | 1.08 |
| nfet_01v8 | 0.42/0.15 | 1.24 |
| nfet_01v8_lvt | 4/1 | 1.13 |
| nfet_01v8_lvt | 1/0.15 | 1.30 |

With MNA changed to nfet_01v8_lvt 1/0.15 and the PTAT share cut to 12 % of NB, the same deck put
the tails 9.0 % below typical at ss_cold, 10.3 % below at ss_hot and 1.7 % above at ff_hot,
against -16.2 %, -14.5 % and +16.1 % for the wide MNA. A larger PTAT share moved ff_hot up faster
than ss_hot, and without any PTAT share the corners spread 9 % either side of their centre. The other attempts, on the bias bench with
the schematic:

- With R2 575 um long (tail 3.8 % high at tt), the start-up missed: bias_startup 10.5 % at
  ss_cold and 5.5 % at ss_hot. The smaller XMP5 charged NB more slowly before the release. A
  precharge follower XMSP of 2/0.5 um brought this to 6.6 % and 4.9 %.
- Two NB units in series as XMSD, to release the precharge at twice the pull-up current, never
  released it at tt (bias_startup 16.5 %, bias_loop_settle 496 ns).
- NB's MIM capacitor set the rest. At 0.25 pF every bias_startup was below 0.8 %, but
  bias_loop_settle reached 81 ns at ss_hot. At 0.58 pF bias_startup was 1.21 % at ss_hot.

The generator now has the short lvt MNA, R2 595 um long, XMP5 0.7 um wide, XMSP 2/0.5 um and
a 0.4 pF MIM capacitor on NB. It draws 7.82 uA (14.1 uW) at tt, measured on its own 0 V meter in a
scratch copy of the bias bench at 1.5-1.95 us, against 23.1 uA (41.6 uW) before. The power
bench at tt gives 235.8 uW against 262.8 uW with the previous generator on the schematic, and
241.7 uW against 268.7 uW with the drawn bh_hold and bh_bootsw.

| corner | tail at 1.95 us | bias_startup | bias_loop_settle | bias_slow_start | bias_spread |
|---|---|---|---|---|---|
| tt | 1.257 uA | 0.70 % | 70.0 ns | 0.0002 % | 17.9 % |
| ss_cold | 1.137 uA | 0.27 % | 72.3 ns | 0.0002 % | 18.9 % |
| ss_hot | 1.123 uA | 0.17 % | 7.4 ns | 0.0002 % | 17.3 % |
| ff_hot | 1.281 uA | 0.80 % | 3.8 ns | 0.0004 % | 18.8 % |

The first four columns are from
`signoff sim signoff/bolsterhold.toml bias --corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0`
and bias_spread is from the bias_spread bench at the same corners with its 10 mismatch samples,
both on the schematic with today's comparators (about 1.2 pF on NB). Another draw of samples
(`--seed 2`) gives 23.6 % at ss_cold and 13.1 % at ff_hot, so the margin at the slow corners is
thin. Centring the corners on typical instead (R2 575 um) would put the tt tail 3.8 % above 1.25 uA,
and it gave 22.8 % at ff_hot with the first draw. bias_loop_settle sits near
70 ns at tt and ss_cold because the 20 mV step leaves the tail about 0.1 % off, so the measure
catches its slow tail, and near 5 ns where the kick stays below 0.1 %.

A lighter NB was checked in scratch copies of the bias bench decks in which each comparator's
follower sinks take their gate from a fixed 0.78 V source, so NB carries one unit a comparator.
bias_startup was 0.70, 0.84, 0.90 and 0.79 % and bias_loop_settle 77, 78, 93 and 76 ns at tt,
ss_cold, ss_hot and ff_hot, so the margin at ss_hot is small with that load. With the start-up
device XMSI left out (tests/faults/bias_no_startup.patch), bias_startup reads 100 % at tt, ss_cold
and ss_hot, and 2.5 % at ff_hot, where the precharge alone holds the tail at 0.77 uA.

Other benches at tt with the drawn leaves: startup 0.0024 mV, row_drift 0.029 mV, plate_settle
0.001 mV and step_linearity 0.56 % (`signoff sim signoff/bolsterhold.toml plate startup --corner
tt`). The hold bench at tt and ff_hot gives hold_ripple 1.241 and 0.522 mV against 1.245 and
0.514 mV with the previous generator, and hold_ripple_10mhz 1.381 and 1.423 mV against 1.384 and
1.301 mV. Both hold rows miss their limits with either generator.

## Hold ripple at 10 MHz

hold_ripple_10mhz reads 1.384 mV at tt against its stretch limit of 0.2 mV, and hold_ripple
reads 1.245 mV at 1 MHz against 0.5 mV (`signoff sim signoff/bolsterhold.toml hold --corner tt
--samples 0 --out build/sim/h -j 1`, extracted bh_bootsw and bh_hold, schematic bh_cmp, bh_bias
and bh_ladder). The four 10 MHz phases read 0.730, 1.271, 0.761 and 1.384 mV.

The path from VDD to VHOLD was traced with an .ac on a scratch copy of that run's deck. The
switch is open and the comparators are reset, as at the start of a hold. VHOLD and each INN are
held at their levels (0.9 V and the taps) through 100 MOhm, which is negligible against the
node's 4.8 kOhm at 10 MHz. Each VDD terminal of the deck goes to one of twelve sources, one a
path, so a path can be driven alone or cut by leaving its source quiet. The figures are the
amplitude on VHOLD for 50 mV on VDD.

| path (VDD terminal) | alone, 10 MHz | share | total with it cut | alone, 1 MHz |
|---|---|---|---|---|
| follower drains (XMFP of 15 comparators) | 0.514 mV | 50 % | 0.508 mV | 0.505 mV |
| preamplifier pair wells (XM1, XM2 bulk) | 0.423 mV | 29 % | 0.725 mV | 0.043 mV |
| TRKBD driver (XMdly2p in bh_bootsw) | 0.298 mV | 27 % | 0.686 mV | 0.298 mV |
| bias generator (bh_bias, through NB) | 0.083 mV | -6.5 % | 0.975 mV | 0.033 mV |
| preamplifier tail and mirror (XMT, XMPB, XCPB) | 0.010 mV | -1 % | 0.924 mV | 0.001 mV |
| rest of bh_bootsw | 0.005 mV | 0.6 % | 0.910 mV | 0.005 mV |
| FN follower drains | 0.002 mV | 0.1 % | 0.914 mV | below 0.001 mV |
| plate drivers and their buffers | 0.001 mV | 0.1 % | 0.914 mV | below 0.001 mV |
| latches, clock inverters, SR latches | 0.001 mV | 0 % | 0.915 mV | below 0.001 mV |
| ladder, comparator clock buffer, track gate | below 0.0001 mV | 0 % | 0.915 mV | below 0.001 mV |
| all | 0.915 mV | 100 % | | 0.780 mV |

The share is the part of each path in phase with the total, so the shares add up to 100 %. The
paths do not add in magnitude because the well path leads the others by about 80 degrees. With
the comparators in their decision state no figure moved by more than 0.003 mV.

- The follower drains couple through the Cgd of each XMFP, about 34 fF in all against the node's
  3.3 pF, and the path is flat with frequency. The estimate of 30 fF on 3.2 pF holds, but it gives
  0.47 mV for 50 mV and not 1 mV.
- The pair's n-wells on VDD move the channel of XM1 under its gate, and the charge reaches FP,
  which the follower drives from about 30 kOhm. FP then moves VHOLD through the follower's
  gate-source capacitance, so the path grows with frequency.
- XMdly2p holds TRKBD on VDD through the whole hold, so XCcomp couples VDD straight into VHOLD.
- The bias generator's path through NB and the follower sinks opposes the others.

A scratch transient of the same deck with one track and a 360 ns hold (comparators reset, the
bench's phases 90 and 270) gives a sine of 0.915 and 0.914 mV on VHOLD from 150 to 400 ns,
against 0.915 mV from the .ac.

The bench reads more than the sine because its window begins at 41.0 ns, inside the opening.
Until 42.5 ns VHOLD still rises by about 10 mV as XCcomp's charge arrives through TRKBD, and
VDD moves the instant of that edge. At 1 MHz this edge alone makes the row's figure: in sample 9
VHOLD is 1.24 mV off at 41.0 ns and 0.15 mV off at 43 ns. In a scratch copy of the bench with
the window started at 43 ns, hold_ripple reads 0.399 mV and hold_ripple_10mhz 1.076 mV at tt.
The 10 MHz figure is then the 0.915 mV sine plus the step that the opening leaves from the
ripple VHOLD carried in track. The bench was not changed.

### Mend proposed for the follower drains

Both followers' drains (XMFP and XMFN, so that their drain voltages stay equal) go to a rail fed
from VDD through a res_high_po of 1 x 16 um (about 5.6 kOhm) and decoupled by 24 nfet_01v8
gates of 10 x 10 um (about 20 pF, 2400 um2). The rail carries the 30 followers' 37 uA and sits at
1.59 V at tt. In scratch copies of the deck at tt this gives:

| run | without | with the filter |
|---|---|---|
| .ac, follower path at 10 MHz | 0.514 mV | 0.078 mV |
| .ac, total at 10 MHz | 0.915 mV | 0.468 mV |
| .ac, total at 1 MHz | 0.780 mV | 0.662 mV |
| hold bench copy, hold_ripple_10mhz | 1.384 mV | 1.397 mV |
| hold bench copy, hold_ripple_10mhz from 43 ns | 1.076 mV | 0.590 mV |
| hold bench copy, hold_ripple from 43 ns | 0.399 mV | 0.354 mV |

The filter alone does not reach 0.2 mV, and the bench's own figure stays on the opening edge.
With the pair's wells also tied to TAIL the .ac total at 10 MHz falls to 0.235 mV, and the TRKBD
path (0.298 mV alone) is then most of it. A quiet TRKBD as well would leave 0.078 mV. These two
were run as .ac only, on the schematic bh_cmp, whose model leaves out the well's capacitance to
the substrate that a well on TAIL adds there. The filter was not run at the other corners or in
the track, startup, offset or kick benches. Its 112 ns time constant at power-up needs the
startup bench.

## Bias start-up that never let go at ff_hot_rc_high

hold_ripple read 0.723 mV at ff_hot_rc_high (fast transistors, 1.98 V, 125 C, high resistors and
capacitors) against 0.444 mV at ff_hot (`signoff run signoff/hold_crossing.toml`, drawn bh_bootsw
and bh_hold extracted, the other blocks schematic), worst at the sample whose hold sits at 180
degrees of the ripple.

Two scratch transients of that run's deck, with VDD held at 1.98 V and at 2.03 V and the nodes of
comparator 8 and of the bias generator saved, showed the path. At the decision edge comparator 8's
OP and OM rise to within 30 mV of TAIL and fall back through the xhigh_po loads over tens of
nanoseconds, but they do so alike at both supplies. NB did not: at 2.03 V it rose from 0.686 to
0.695 V within one sample, FP fell 5.5 mV with it through the follower sinks, and VHOLD followed FP
through the 15 follower gates, 0.83-1.01 mV below the 1.98 V run from 60 to 80 ns into the sample.
Over ten samples NB wandered between 680 and 695 mV with no sample period, because the generator's
start-up never released at this crossing. SU cycled between 0.28 and 0.51 V with a period of about
115 ns, and in a DC operating point it sat at 0.39 V (0.42 V at 2.03 V), so XMSI pulled P down by
0.28 uA (0.45 uA), a third to a half of the core's current. The four-device pull-up chain grows
with VDD and the fast process far more than XMSD, the NB mirror unit that has to outrun it, and
with high resistors that unit carries its least current. The same generator cycled harder with fast
transistors at -40 C and 1.98 V (SU 0.16-0.79 V, NB 768-796 mV in a scratch transient of the
generator with 15 clocked comparators), a combination that no configuration runs.

The attempts below ran the bias bench at the four locked corners and the four crossings, on the
schematic.

1. Eight pull-up devices and two XMSD units held SU below 40 mV at the eight corners checked in DC
   operating points, and hold_ripple read 0.314 mV at ff_hot_rc_high. But the start-up then let go
   of NB at about a fifth of its final current, and bias_startup read 100 % at ss_cold, ss_hot and
   ss_cold_rc_low, 17.8 % at ff_hot_low and 7.7 % at tt.
2. The four-device chain with two or three XMSD units: bias_startup 3.08 and 6.98 % at ss_cold,
   1.73 and 2.75 % at ss_hot.
3. XMSI and XMSP driven from SU through two inverters: with nothing from XMSI to lift NB, SU rose
   to 0.85-1.02 V with fast transistors, so the first inverter sat in its transition at -40 C and
   XMSI still took 1.4 uA (DC operating points).
4. Hysteresis, which is in the design. The chain has twelve devices, and while SU is above the
   threshold of an inverter on SU, a PMOS bypasses the first six. The start-up then acts as before
   until XMSD takes SU below that threshold, after which the whole chain runs at half the current
   and SU sits at 12-46 mV (DC operating points at tt, ss_cold, ff_hot_rc_high and fast transistors
   at -40 C and 1.98 V). A 4 x 4 um MIM capacitor from VDD to SU keeps the bypass on from a fast
   power-up. Without it the chain alone raised SU too late, and bias_startup read 99 % at
   ff_hot_rc_high. With eight devices bypassed the release came late at ss_cold (bias_startup 1.33
   %, and 2.22 % with a 6 x 6 um capacitor), and with seven it read 1.05 %.

With the hysteresis, hold_ripple reads 0.313 mV at ff_hot_rc_high (`signoff run
signoff/hold_crossing.toml`), and the two DC transients keep VHOLD at 2.03 V within 0.1 mV of 1.98
V over the whole hold, with NB 0.43 mV apart. `signoff run signoff/bolsterhold.toml -j 7` on the
sources of commit 6308364 met every row that it met before at every corner, with bias_startup 0.65,
0.88, 0.47 and 0.78 % at tt, ss_cold, ss_hot and ff_hot, power 232.1 uW and all six faults caught.
The generator draws 7.33 uA (13.2 uW) at tt, on its own 0 V meter in a scratch copy of the bias
bench at 1.5-1.95 us.

offset_sigma read 7.37 mV at ff_hot in that run against 6.86 mV before. The added devices come
before the comparators in every deck, so they shift the mismatch draws. The old circuit with the
same devices added but tied to the rails, so that they carry nothing, gives 7.35, 6.83, 6.64 and
6.90 mV at ff_hot on four draws (the run's draw and `--seed 1` to `3` of `signoff sim ... offset
--corner ff_hot --samples 40`), against 7.37, 6.79, 6.67 and 6.89 mV with the hysteresis, so the
circuit moves the figure by at most 0.05 mV.

bias_startup reads 1.13 % at ff_hot_rc_high (`make crossings`). The tail ends the 1 us ramp about
1.2 % high, with NB 1.5 mV and the CTAT loop's node B 1.9 mV above their settled values, and
settles over about 200 ns. A 2 us ramp gives 0.56 %, so the excess follows the ramp's slope. The
earlier generator never released at this crossing, so its 0.72 % there was read on a cycling tail.
This stands in signoff/pending.

The CI run of commit 0f57552 gives model_row_error 0.757 mV at ff_hot, against 0.557 mV from the
channel bench at ff_hot on commit 7262301, the last before the hysteresis (`signoff sim
signoff/bolsterhold.toml channel --corner ff_hot --samples 0`). The parameter bench's trip shifts
moved by one search step of about 0.19-0.20 mV at twelve of the fifteen comparators, both ways,
with NB 0.1 mV lower at ff_hot, so the row errors of T1 and T2 fell by 0.20 mV and that of T3 rose
by 0.20 mV. The row's worst figure, 0.956 mV at ss_cold, is unchanged.
