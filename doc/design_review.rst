Design review findings
======================

The plan was reviewed before design work began, by reading alone, against the specification.
Each finding below names its failing case, its severity, the fix that the design carries and
the bench or run that covers it. A second reading added R11 and one case that restates it
(C1). The first circuit was then reviewed by running it as a new user would and by reading its
netlists and waveforms (R13-R18), and the repaired plan was read once more (R19-R23). The
corrected front end, the drawn core, the model and the sequencer were then run and read again
(R24-R33), and the changed plan once more (R34-R38). No limit of the specification was eased for
any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, VIN 0.9 V through 1 kOhm: the switch pedestal (2-3 mV) counted as settling and
       start-up error at every sample.
     - blocks a row
     - Settling compares the held value after a 40 ns track with the held value after a long
       track of the same input. Start-up compares sample 2 after VDD passes 90 % with sample 30.
       The pedestal gets its own budget (5 mV, moving 0.5 mV over VIN 0.6-1.2 V).
     - ``track`` bench (settle_error_mv and the pedestals), ``startup`` bench
   * - R2
     - ff_hot: the comparator kick on a floating VHOLD stays, while VR1 and VR15 recover
       through one segment. T1 and T15 move 10-35 mV, so code 15 goes missing.
     - risks rows
     - Every tap is sampled onto its own Csum/15 capacitor, so both inputs see the same kick.
       Trip points are found with INP floating on its share of Csum. The channel ramp runs
       0.72-1.08 V.
     - ``trip`` bench (t1_shift_mv, t15_shift_mv, end_shift_mv, row trip_end_shift at 5 mV),
       ``channel`` (missing_codes at every corner)
   * - R3
     - tt: a noisy model against a noiseless transistor run differs by about 0.84 step rms,
       so agreement fails two runs in three.
     - risks a row
     - The agreement runs the model without noise, with the same corner's trip points and
       fine step.
     - ``channel`` bench (model_agreement_mv and each width in counts for the model and the
       transistors); 0-1.28 mV at the four corners in the clean-clone run of 0d856d5
   * - R4
     - ff_hot (cap low): a small MIM unit moves 23-28 % against 14 % for a large one, so the
       fine span falls to 3.12 LSB and a bin can be left uncovered.
     - risks rows
     - Every MIM on VHOLD and every INN capacitor is the same drawn 1.27 x 1.27 um unit.
     - ``plate`` bench at the four corners (fine_step_mv, fine_span_lsb)
   * - R5
     - ss_cold: a pfet_01v8 pull-up from 1.06 V has no overdrive, so a coarse plate takes
       14 ns to over 1 us.
     - risks rows
     - pfet_01v8_lvt pull-ups with their n-well on VREFH.
     - ``plate`` bench (plate_settle_mv at ss_cold), ``channel`` at ss_cold
   * - R6
     - ff_hot: the decision moves VHOLD by 15 Cgd VDD / Csum, so a ripple crest at the
       decision shifts the held value 0.6-0.9 mV.
     - risks a row
     - The hold bench clocks the comparators and runs a free-running ripple at four phases.
     - ``hold`` bench (ripple_shift_mv, ripple10_shift_mv)
   * - R7
     - ff_hot, VIN 1.2 V: a bootstrapped gate sits 2.96 V above a bulk at VSS, so no rule on
       any two terminals can hold.
     - minor
     - Per device \|VGS\|, \|VGD\|, \|VDS\| at most 1.98 V and VBS at least -1.95 V, for VIN
       from 0 to VDD.
     - ``track`` bench (stress_max_v, vbs_min_v at VIN 0, 1.2 and 1.8 V)
   * - R8
     - The whole sign-off run came to about 220 core-minutes before the build.
     - risks CI
     - Budget of 200 core-minutes; the 15 trip points are searched together in 11 steps.
     - Bench times printed by ``make test`` after every sign-off run
   * - R9
     - ss_cold: 70.5 ns from the clock edge to a valid CODE against 65 ns in the timing table.
     - minor
     - CODE valid by 80 ns, sampled at 95 ns.
     - ``enc`` bench (delay_ns), ``channel`` at ss_cold
   * - R10
     - 64 ramp samples, one track and 64 steps make 129 cycles.
     - minor
     - 63 ramp samples, one track and 64 steps make 128.
     - ``channel`` (cycles)
   * - R11
     - ff_hot at 1.98 V and ss_cold at 1.62 V: NMOS-only tap switches must be wide, put about
       4 fC on an INN capacitor and lower every trip by up to 17 mV, so T1 falls below the
       start of row 0.
     - blocks a row
     - bh_ladder takes VDD and makes the inverted TS itself, so every tap switch is
       complementary and small. The INN pedestal stays within 3 mV of VHOLD's.
     - ``track`` bench (inn_pedestal_diff_mv), ``channel`` (position of T1 in row 0)
   * - R12
     - tt, whole channel, staircase input: with a StrongARM pair straight on the shared
       VHOLD, each comparator whose INP side wins pulls more charge from VHOLD than one at
       balance. 2 ns into the decision VHOLD dipped 72 mV at 0.75 V and 160 mV at 1.05 V,
       against about 96 mV on INN 8 at its balance, so the flash bins came out 10-25 % wide
       against the per-comparator trip bench and code 15 went missing.
     - blocks rows
     - Found in simulation after the first circuit, and reviewed as an architecture change.
       Each comparator now has a static preamplifier (lvt pair with cascodes, triode PMOS
       loads, its own bias), so its input devices never change state in a decision. The
       decision moves VHOLD by 1.3 mV at most.
     - ``flash_kick`` bench (kick_max_mv, kick_spread_mv, code_errors), ``channel``
       (width_error_lsb against ``trip``), ``hold`` bench
   * - C1
     - The same case as R11, found again: the tap pedestal pushes T1 below the wobble's start
       at 1.98 V, K_1 = 0 and FAIL keeps the nominal table.
     - blocks a row
     - Already handled by the fix of R11.
     - As for R11
   * - R13
     - ``make channel`` with its defaults, and ``signoff run`` in any clone whose path has a
       capital letter: ngspice lower-cases the netlist, the absolute d_cosim path with it, so
       the sequencer starts with no ports ("mismatched XSPICE/co-simulator input counts:
       13/0") and the channel fails at every corner.
     - blocks CI and ``make channel``
     - The deck names the compiled sequencer as cosim/bh_seq_cosim.vvp, relative to the run
       folder, and the deck writer refuses any other path. The lock file that let one d_cosim
       run start at a time treated a symptom of this and is gone. The run folder of
       ``make channel`` names the row.
     - Unit tests that write the deck for a mixed-case folder and run the sequencer there;
       ``make channel`` with its defaults
   * - R14
     - tt: the fine step is 1.29 mV in the row at coarse level 0 and 1.65 mV at coarse level
       15, because each input pair draws a charge from VHOLD that depends on its side of the
       tap. The calibrated levels bow by about 0.26 LSB.
     - blocks calibration
     - Each comparator input drives its own NMOS lvt follower, with its body on its source and
       its own sink from NB, ahead of the preamplifier pair. The charge an input takes then
       follows its own level alone, and the pair's steering no longer reaches VHOLD. Ch grew to
       416 units to keep Csum.
     - ``plate`` bench (fine step at 0.76, 0.90 and 1.04 V, row step_linearity at 3 %)
   * - R15
     - ss_cold: the preamplifier tail relaxes for over 500 ns after the held value moves, so
       VHOLD falls 55 mV over six cycles after a move to coarse level 15 and the row reads a
       negative fine step.
     - blocks calibration and four rows
     - One shared generator, bh_bias, referred to VSS with its own start-up circuit, sets NB
       for every comparator, decoupled at each one. No coupling capacitor stores charge on a
       tail.
     - ``plate`` bench (row row_drift at 0.6 mV over 16 decisions), ``bias`` bench (rows
       bias_startup and bias_spread), rows track_settle, startup, hold_ripple
   * - R16
     - ff_hot, VIN 1.8 V: the floating-latch bootstrap lifts its domain above VIN at turn-off,
       2.31 V across a device and VBS of -2.30 V.
     - blocks two rows
     - bh_bootsw is the usual bootstrap: the boost capacitor charges to VDD in hold, a
       connecting PMOS puts it across gate and VIN in track, and the gate discharges through a
       relief NMOS with its gate at VDD in series with a clocked NMOS. A slow bottom-plate
       release and a 12 fF compensation capacitor keep the pedestal and BOTTOM in range.
     - ``track`` bench (stress per device type at VIN 0, 1.2 and 1.8 V)
   * - R17
     - A 2-core machine with a 120-minute limit: the run took 152 core-minutes before the
       drawn core, the model and the flow were added.
     - risks CI
     - The trip search takes 8 steps over +-24 mV and the offset search 9 steps over +-32 mV,
       both on a 1 ns TSTEP. The flash kick staircase has 8 steps on a 0.25 ns TSTEP, the hold
       bench sees ten 1 MHz ripple phases in one run, the start-up bench compares sample 2 with
       sample 12 on the KLU solver, and the bias spread with mismatch has its own 0.6 us
       bench. The budget is 160 core-minutes in all; the bench times of each run are printed,
       and signoff/pending carries the excess while there is one.
     - Bench times printed by ``make test`` after every sign-off run
   * - R18
     - A configuration named signoff/wip_*.toml was left out of CI by the Makefile, and two
       ``make channel`` rows at one corner shared a run folder.
     - minor
     - Every configuration in signoff/ runs in CI, and the run folder names the row.
     - ``make test``; ``make channel`` run folders
   * - R19
     - The 150 core-minute budget was not set from measured times. A plate run of 64
       decisions after a coarse move would take about 20 minutes a corner.
     - blocks CI
     - The budget of 160 core-minutes is set line by line from printed bench times. The row
       drift is judged over 16 decisions; ``make channel ROW=15`` runs the whole row outside
       CI.
     - Bench times printed by ``make test``
   * - R20
     - 80 model runs, each with a plate and a track transient, take about 26 minutes a sample.
     - blocks CI and cal_error
     - Each model run simulates only what fits in 15 s: DC trip points, an .ac of the hold
       node and .noise. The row drift is left out of the model because row_drift bounds it.
       The trips come from a rising and falling ramp, not a DC sweep, because the sweep met a
       false operating point under signoff's start-up file.
     - ``model`` bench; its parameter runs take 17-22 s alone and 29 s on average in the
       clean-clone run of 0d856d5, above the 15 s (listed as ci-budget)
   * - R21
     - ff_hot, VIN 1.8 V, in track: the relief NMOS of the usual bootstrap sees about
       2.1-2.3 V from drain to source.
     - blocks a row
     - The relief device is a thick-oxide nfet_g5v0d10v5 (8/0.5 um), judged against the
       kit's 5 V gate rating on every terminal pair and its body; every 1.8 V device keeps the
       1.98 V rule.
     - ``track`` bench (stress of the thick-oxide device against its own rating)
   * - R22
     - ss_hot and ff_hot: a plain self-biased generator rises about 25-30 % from typical at
       125 C because res_high_po rises about 6 %.
     - risks a row
     - bh_bias combines a PTAT current from a weak-inversion beta multiplier with a CTAT
       current (the VGS of a weak-inversion diode over a res_high_po outside the loop). The NB
       diode is built from the comparators' own mirror units and each tail mirror uses one
       geometry on both sides, so the ratios hold at every corner.
     - ``bias`` bench (row bias_spread at every corner, with mismatch samples)
   * - R23
     - ss_cold: a loop of an NMOS VGS and a regular PMOS VSG needs about 1.7 V at 1 uA and
       does not start at 1.62 V.
     - risks rows
     - The generator's mirror and start-up path are pfet_01v8_lvt, so the loop holds one VGS
       and one VSG. The start-up senses the loop with a strong lvt NMOS against a weak lvt
       pull-up.
     - ``bias`` bench (start-up on 1 us and 100 us ramps, the VDD at which the tail comes
       within 1 % at ss_cold)
   * - R24
     - tt and ss_cold, 20 samples: the offset is the preamplifier's (5.59 mV) more than the
       latch's (1.18 mV), on lvt devices whose matching constant is about twice the regular
       ones'. The lvt pair of 12 um2 alone gives 4.45 mV.
     - blocks a row
     - Two redesigns met offset_sigma (an lvt pair of 84-112 um2, followers of 30-39 um2, sinks
       biased from a local diode) but broke power, row_drift, the bias start-up, track_settle
       and inn_history, because the followers cannot slew the larger pair's gate within a
       sample on the current that the power row allows. The 12 um2 comparator is kept and
       offset_sigma stays open.
     - ``offset`` bench (offset_sigma, 40 samples, four corners); ``make offset-split`` (per
       sample preamplifier and whole offset at tt and ff_hot, outside CI)
   * - R25
     - ff_hot: the latch tail's step at the clock edge takes OP to within 10 mV of TAIL, so the
       pair leaves saturation, the full offset reads 8.53 mV and flash_kick 8.28 mV.
     - blocks rows
     - Half-width dummy devices on OP and OM, their channels on CLKB, took flash_kick at ff_hot
       from 8.28 to 1.90 mV in the second redesign of R24, which was not taken; flash_kick at
       ff_hot stays open.
     - ``offset`` and ``flash_kick`` benches at ff_hot
   * - R26
     - tt power bench: the bias generator takes 41.9 uW to deliver 6.4 uA into NB, and the
       580 Ohm ladder 61.8 uW as counted, for a tap kick that the followers removed.
     - risks a row
     - The ladder's segments are 1.2 kOhm (29.9 uW as counted). The bias generator takes its CTAT share from the VGS of a short lvt device over R2,
       mirrored into NB without subtraction, with an NB precharge at start-up: 14.1 uW at tt
       against 41.6 uW.
     - ``power`` bench at tt; ``taps`` bench (inn_history) and ``trip`` bench (trip_end_shift)
   * - R27
     - tt, the model row with its fine step scaled by 0.93: widths 13, 23 and 7 against 13, 22
       and 6 print 1.303 mV and pass, because the agreement model took its step and held level
       from the channel run itself.
     - voids a row
     - The agreement model runs on the parameter bench's figures, made on the channel's netlist
       at the same corner without mismatch, noise off. The parameter bench now takes each trip
       with its INN sampled as in the flash and the pedestal from a clocked switch-and-hold run,
       and bh_channel carries the same input wire estimate as the leaf benches.
     - ``channel`` bench (model_agreement and the project row model_row_error)
   * - R28
     - The model read ``share_f5 3.93O2e-02`` as 3.93 and ``trip5 8,386e-01`` as 8 V, ignored a
       repeated name, and typed the held and pedestal levels twice.
     - voids a check
     - bh_model.sv and bolsterhold/model.py refuse a line that is not a name and one number,
       and a repeated name. The levels are printed by the parameter bench and read from the
       parameter file. ``make cal-model PARAMS=FILE`` calibrates on a given file and refuses a
       garbled one before anything runs.
     - tests/test_model.py (garbled, repeated and missing parameters in Python and in Icarus)
   * - R29
     - The logic bench passed bh_seq with ``missing ||`` removed, with ``row <= 4'd0`` in ROW
       mode and with a level-sensitive start.
     - hides faults
     - New vectors put bin 1, and bin 7, in no row while bin 14 is covered; row runs at levels
       9 and 15 are checked every cycle with start held high across their end.
     - ``logic`` bench; the three slips are faults seq_last_cover_only, seq_row_ignores_select
       and seq_start_level
   * - R30
     - Every output had 80 ns in the flow, while trk_en must settle within about 5 ns of
       CK_CMP falling; the slow corner was hot only.
     - risks a row
     - trk_en has 4 ns (output delay 96 ns) and C and F 14 ns (86 ns), each less 1 ns of glue;
       the flow repairs and judges ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate.
     - ``flow`` bench (setup_slack over both slow corners, hold_slack over all three)
   * - R31
     - OpenROAD's report_power on the routed bh_seq at tt gave 761 uW, outside every figure.
     - unstated
     - Two sky130_fd_sc_hd__dlclkp cells gate every register but ERR, OVR and the start edge's
       while converting; the flow bench reads the routed netlist's power from the logic bench's
       activity.
     - ``flow`` bench (project row seq_power, at most 30 uW)
   * - R32
     - tt track bench: BOOST reaches 3.40 V at VIN 1.8 V in an n-well without hvi.
     - breaks a rule
     - The devices on BOOST are pfet_g5v0d10v5 in their own hvi well, 2 um from other n-wells.
     - ``bh_bootsw`` configuration (KLayout and Magic DRC, LVS); ``track`` bench (relief_stress
       rows on the thick-oxide devices)
   * - R33
     - The README's core picture showed 11 columns from before Ch grew to 416 units, and no
       picture told the bits apart; ci-budget quoted a run made under load.
     - misleads
     - ``make datasheet`` draws the pictures from the run's GDS, each MIM unit coloured by the
       plate net named in its GDS property. Bench times are taken from the CI run on an idle
       machine.
     - tests/test_datasheet.py; the bench times that ``make test`` prints
   * - R34
     - ss_cold: a pfet_01v8 pair behind the lvt followers keeps 13 mV across the tail at tap 15.
     - blocks rows
     - The pair stays pfet_01v8_lvt and buys its matching with area.
     - ``trip`` and ``offset`` benches at ss_cold
   * - R35
     - tt: the 8/1.5 um followers and 0.75/3 um sinks spend 2.6 mV before the pair.
     - risks a row
     - Followers of 30-39 um2 and sinks of 13.5 um2 were tried in the redesigns of R24 and
       were not taken (see R24).
     - ``offset`` bench; ``plate`` bench (step_linearity, row_drift)
   * - R36
     - With only the table, sums and counts gated, 52 flip-flops still clock, about 35 uW.
     - risks a row
     - The control and output bits are gated too; a second gate cell serves trk_en, C and F.
     - ``flow`` bench (seq_power)
   * - R37
     - ss_cold: transitions 0.75 mV off with opposite signs make widths two steps apart while
       each passes 0.75 mV.
     - voids a row
     - model_row_error compares the transition positions of the two rows, each from its own
       held values and trip points, at most 0.3 mV.
     - ``channel`` bench (model_row_error)
   * - R38
     - ss_cold: 2.21 kOhm segments with today's tap switches leave 0.43 mV at tap 8 after 40 ns.
     - risks rows
     - Segments of 1.2 kOhm with the switches unchanged; a taps bench flips every decision and
       judges the part of the residual that depends on earlier decisions.
     - ``taps`` bench (project row inn_history, at most 0.05 mV)
   * - R39
     - ff_hot_rc_high: the bias start-up never released, so NB followed VDD; hold_ripple
       0.723 mV.
     - blocks a row
     - Start-up hysteresis: half the pull-up chain is bypassed only while SU is high.
     - ``hold`` bench in signoff/hold_crossing.toml, ``bias`` bench
   * - R40
     - ss_cold_high: a 1.8 V device of bh_bootsw sees 2.051 V, so device_stress follows the
       1.98 V supply, not the fast corner alone.
     - misleads a user
     - The README and signoff/pending give the row as open at VDD 1.98 V.
     - ``track`` bench at ss_cold_high
