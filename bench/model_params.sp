bolsterhold model parameters: flash trips, array ratios, pedestal and comparator noise

* supply and references through their source impedances
Vdd vdd 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src refh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src refl 50

* Feed the plate drivers from their own copy of VREFH, so that the .ac drives the plates alone
* and leaves the ladder still.
Vplate plate_src 0 {vrefh} ac 1
Rplate plate_src refp 50

* input through 1 kOhm, the held levels of the pedestal run
Vin vin_src 0 pwl(0 0.74 160n 0.74 160.2n 0.9 260n 0.9 260.2n 1.06)
Rin vin_src vin 1k
Cin vin 0 20f
* wire estimate: input pin to the switch, about 200 um of met2

* track gating as in the channel: open for the sweep and the .ac, a track every 100 ns in the
* transient
* The clocks stop after five samples: a free-running pulse put two edges a sample into the 8 us
* ramp as breakpoints and took it from 7 to 12 s.
Vtrk trk_src 0 pwl(0 0 2n 0 2.2n {vdd} 42n {vdd} 42.2n 0 102n 0 102.2n {vdd} 142n {vdd} 142.2n 0
+ 202n 0 202.2n {vdd} 242n {vdd} 242.2n 0 302n 0 302.2n {vdd} 342n {vdd} 342.2n 0 402n 0 402.2n
+ {vdd} 442n {vdd} 442.2n 0)
Rtrk trk_src trk_in 50
Rtrkoff trk_in 0 1meg
Xtrk trk_in vdd 0 0 vdd vdd trk sky130_fd_sc_hd__and2_1

* Tap clock buffered as in the channel. It holds the taps on the ladder for the sweep and the
* .ac, and runs every 100 ns in the transient, so that each INN takes its pedestal.
Vtapdc tapdc_src 0 {vdd}
Rtapdc tapdc_src tap_in 50
Vtapstep tapstep_src 0 pwl(0 0 2n 0 2.2n {vdd} 42n {vdd} 42.2n 0 102n 0 102.2n {vdd} 142n {vdd}
+ 142.2n 0 202n 0 202.2n {vdd} 242n {vdd} 242.2n 0 302n 0 302.2n {vdd} 342n {vdd} 342.2n 0 402n
+ 0 402.2n {vdd} 442n {vdd} 442.2n 0)
Rtapstep tapstep_src tap_in 1e12
Xtapbuf tap_in 0 0 vdd vdd tapclk sky130_fd_sc_hd__clkbuf_4
Ctapclk tapclk 0 30f
* wire estimate: tap switch clock along the ladder, about 300 um

* Comparator clock buffered as in the channel. It holds the comparators in reset for the sweep,
* the .noise and the .ac, and decides at 52 ns of every 100 ns in the transient.
Vcmpdc cmpdc_src 0 0
Rcmpdc cmpdc_src cmp_in 50
Vcmpstep cmpstep_src 0 pwl(0 0 52n 0 52.2n {vdd} 97n {vdd} 97.2n 0 152n 0 152.2n {vdd} 197n
+ {vdd} 197.2n 0 252n 0 252.2n {vdd} 297n {vdd} 297.2n 0 352n 0 352.2n {vdd} 397n {vdd} 397.2n 0
+ 452n 0 452.2n {vdd} 497n {vdd} 497.2n 0)
Rcmpstep cmpstep_src cmp_in 1e12
Xcmpbuf cmp_in 0 0 vdd vdd cmpclk sky130_fd_sc_hd__clkbuf_4
Ccmpclk cmpclk 0 30f
* wire estimate: clock spine along 15 comparators, about 300 um

* plate bits through 50 Ohm, all low until the .ac sets them
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vf0 f0_src 0 0
Vf1 f1_src 0 0
Vf2 f2_src 0 0
Vf3 f3_src 0 0
Vf4 f4_src 0 0
Vf5 f5_src 0 0
Rc0 c0_src pc0 50
Rc1 c1_src pc1 50
Rc2 c2_src pc2 50
Rc3 c3_src pc3 50
Rf0 f0_src pf0 50
Rf1 f1_src pf1 50
Rf2 f2_src pf2 50
Rf3 f3_src pf3 50
Rf4 f4_src pf4 50
Rf5 f5_src pf5 50

* Sweep VHOLD through 1 kOhm for the trips and the noise. The .ac opens this path and keeps
* the held level through 10 MOhm, whose admittance is 0.5 % of Csum's at 1 MHz.
Vsweep sweep_src 0 dc 0.9 ac 1 pwl(0 0.72 4u 1.08 8u 0.72)
Rsweep sweep_src vhold 1k
Vlevel level_src 0 0.9
Rlevel level_src vhold 10meg

* front end
Xsw vin vhold trk vdd 0 bh_bootsw
Xhold vhold pc0 pc1 pc2 pc3 pf0 pf1 pf2 pf3 pf4 pf5 refp vdd 0 bh_hold
Cvhold vhold 0 15f
* wire estimate: VHOLD on met4 to 15 comparator inputs, about 250 um

* ladder, bias and the 15 comparators without their SR latches
* bolsterhold/model.py cuts the SR latch and its inverters out of bh_cmp, because the trips
* are taken with the StrongARM held in reset, where the latch and the encoder load nothing.
Xladder refh refl tapclk vr1 vr2 vr3 vr4 vr5 vr6 vr7 vr8 vr9 vr10 vr11 vr12 vr13 vr14 vr15
+ vdd 0 bh_ladder
Xbias nb vdd 0 bh_bias
Xcmp1 vhold vr1 cmpclk nb vdd 0 bh_cmp_front
Xcmp2 vhold vr2 cmpclk nb vdd 0 bh_cmp_front
Xcmp3 vhold vr3 cmpclk nb vdd 0 bh_cmp_front
Xcmp4 vhold vr4 cmpclk nb vdd 0 bh_cmp_front
Xcmp5 vhold vr5 cmpclk nb vdd 0 bh_cmp_front
Xcmp6 vhold vr6 cmpclk nb vdd 0 bh_cmp_front
Xcmp7 vhold vr7 cmpclk nb vdd 0 bh_cmp_front
Xcmp8 vhold vr8 cmpclk nb vdd 0 bh_cmp_front
Xcmp9 vhold vr9 cmpclk nb vdd 0 bh_cmp_front
Xcmp10 vhold vr10 cmpclk nb vdd 0 bh_cmp_front
Xcmp11 vhold vr11 cmpclk nb vdd 0 bh_cmp_front
Xcmp12 vhold vr12 cmpclk nb vdd 0 bh_cmp_front
Xcmp13 vhold vr13 cmpclk nb vdd 0 bh_cmp_front
Xcmp14 vhold vr14 cmpclk nb vdd 0 bh_cmp_front
Xcmp15 vhold vr15 cmpclk nb vdd 0 bh_cmp_front

* Start every operating point with the preamplifier outputs inside the rails. Without this the
* poly loads let an operating point land with an output near -1e9 V.
.nodeset v(xcmp1.op)=0.5 v(xcmp1.om)=0.5
.nodeset v(xcmp2.op)=0.5 v(xcmp2.om)=0.5
.nodeset v(xcmp3.op)=0.5 v(xcmp3.om)=0.5
.nodeset v(xcmp4.op)=0.5 v(xcmp4.om)=0.5
.nodeset v(xcmp5.op)=0.5 v(xcmp5.om)=0.5
.nodeset v(xcmp6.op)=0.5 v(xcmp6.om)=0.5
.nodeset v(xcmp7.op)=0.5 v(xcmp7.om)=0.5
.nodeset v(xcmp8.op)=0.5 v(xcmp8.om)=0.5
.nodeset v(xcmp9.op)=0.5 v(xcmp9.om)=0.5
.nodeset v(xcmp10.op)=0.5 v(xcmp10.om)=0.5
.nodeset v(xcmp11.op)=0.5 v(xcmp11.om)=0.5
.nodeset v(xcmp12.op)=0.5 v(xcmp12.om)=0.5
.nodeset v(xcmp13.op)=0.5 v(xcmp13.om)=0.5
.nodeset v(xcmp14.op)=0.5 v(xcmp14.om)=0.5
.nodeset v(xcmp15.op)=0.5 v(xcmp15.om)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp the held value up and down across the window with every preamplifier on it, the switch
* held open. A DC sweep would do, but under the HSPICE compatibility mode every point of it
* starts again from gmin stepping and one point came to a false operating point. The preamplifier
* lags the ramp alike on the way up and down, so the mean of the two crossings has no lag.
* A 100 ns step moved no trip by more than 15 uV against a 50 ns one.
echo "model_params: ramp of VHOLD, 0.72 to 1.08 V and back in 8 us"
alter rtrk = 1e12
tran 100n 8u
let d1 = v(xcmp1.op) - v(xcmp1.om)
let d2 = v(xcmp2.op) - v(xcmp2.om)
let d3 = v(xcmp3.op) - v(xcmp3.om)
let d4 = v(xcmp4.op) - v(xcmp4.om)
let d5 = v(xcmp5.op) - v(xcmp5.om)
let d6 = v(xcmp6.op) - v(xcmp6.om)
let d7 = v(xcmp7.op) - v(xcmp7.om)
let d8 = v(xcmp8.op) - v(xcmp8.om)
let d9 = v(xcmp9.op) - v(xcmp9.om)
let d10 = v(xcmp10.op) - v(xcmp10.om)
let d11 = v(xcmp11.op) - v(xcmp11.om)
let d12 = v(xcmp12.op) - v(xcmp12.om)
let d13 = v(xcmp13.op) - v(xcmp13.om)
let d14 = v(xcmp14.op) - v(xcmp14.om)
let d15 = v(xcmp15.op) - v(xcmp15.om)
wrdata sweep.txt v(vhold) d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
let vddnow = v(vdd)[0]
alter rtrk = 50
set vddval = "$&vddnow"

* Print the latch thresholds at the sweep's last point. The latch is in reset with the drains of
* each pair held alike, so the difference within a pair is its mismatch.
print @m.xcmp1.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp1.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp1.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp1.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp1.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp1.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp2.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp2.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp2.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp2.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp2.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp2.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp3.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp3.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp3.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp3.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp3.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp3.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp4.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp4.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp4.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp4.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp4.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp4.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp5.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp5.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp5.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp5.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp5.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp5.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp6.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp6.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp6.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp6.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp6.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp6.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp7.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp7.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp7.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp7.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp7.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp7.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp8.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp8.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp8.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp8.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp8.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp8.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp9.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp9.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp9.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp9.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp9.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp9.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp10.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp10.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp10.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp10.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp10.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp10.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp11.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp11.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp11.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp11.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp11.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp11.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp12.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp12.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp12.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp12.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp12.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp12.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp13.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp13.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp13.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp13.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp13.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp13.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp14.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp14.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp14.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp14.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp14.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp14.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp15.xlp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp15.xln.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp15.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp15.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xcmp15.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xcmp15.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
destroy all
alter vsweep dc = 0.9

* Estimate the noise of comparator 8 at its tap from .noise. Devices are silent in transient,
* so the model's comparator noise is this estimate. The latch's own noise is left out.
echo "model_params: .noise of comparator 8"
op
let output = v(xcmp8.op)
echo "noise_op_op_v = $&output"
let output = v(xcmp8.om)
echo "noise_op_om_v = $&output"
destroy all
noise v(xcmp8.op, xcmp8.om) vsweep dec 20 1k 10g
echo "noise_out_v = $&onoise_total"
destroy all

* Take each plate bit's share of Csum from an .ac of VHOLD held at 0.90 V, then the whole fine
* array's at three held levels. Every share is taken against the run with all bits low.
alter rsweep = 1e12
echo "model_params: .ac of the hold node"
ac lin 1 1meg 1meg
let share = mag(v(vhold) / v(refp))
echo "ac_none = $&share"
destroy all
foreach bit vc0 vc1 vc2 vc3 vf0 vf1 vf2 vf3 vf4 vf5
  alter $bit dc = $vddval
  ac lin 1 1meg 1meg
  let share = mag(v(vhold) / v(refp))
  echo "ac_$bit = $&share"
  destroy all
  alter $bit dc = 0
end
alter vf0 dc = $vddval
alter vf1 dc = $vddval
alter vf2 dc = $vddval
alter vf3 dc = $vddval
alter vf4 dc = $vddval
alter vf5 dc = $vddval
let index = 0
foreach level 0.76 0.9 1.04
  alter vlevel dc = $level
  ac lin 1 1meg 1meg
  let share = mag(v(vhold) / v(refp))
  echo "fine_level{$&index}_v = $level"
  echo "ac_fine{$&index} = $&share"
  destroy all
  let index = index + 1
end
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vf4 dc = 0
alter vf5 dc = 0

* Track for 40 ns every 100 ns and decide at 52 ns, with the taps sampled and the comparators
* clocked as in the channel. The first sample only starts the clocked circuit: the held value
* right after the operating point lay 0.2-0.45 mV off the clocked one at 125 C. Then take each of
* the three inputs of Vin once and read the held value 6 ns after the opening.
echo "model_params: switch and hold transient"
alter rlevel = 1e12
alter vlevel dc = 0.74
alter rtapdc = 1e12
alter rtapstep = 50
alter rcmpdc = 1e12
alter rcmpstep = 50
* Tighten the tolerances for this run alone: at the default reltol of 1e-3 the held values
* came up to 0.8 mV away from a run at reltol 1e-5. 3e-4 keeps them within 33 uV of 1e-4.
option reltol=3e-4 vntol=1e-7
tran 1n 500n 0 5n
meas tran held0 find v(vhold) at=148n
meas tran held1 find v(vhold) at=248n
meas tran held2 find v(vhold) at=348n
meas tran input0 find v(vin_src) at=140n
meas tran input1 find v(vin_src) at=240n
meas tran input2 find v(vin_src) at=340n
echo "held0_v = $&held0"
echo "held1_v = $&held1"
echo "held2_v = $&held2"
echo "input0_v = $&input0"
echo "input1_v = $&input1"
echo "input2_v = $&input2"

* Take each INN 6 ns after TS falls against its tap on the still ladder at the start, where the
* sweep held it. The decision before a sample kicks the taps, and the slow middle of the string
* keeps part of it at ss_cold, so the INN is the mean of one sample after every comparator
* decided low (0.74 V) and one after every comparator decided high (1.06 V), as near its trip a
* comparator decides either way.
* A failed .meas keeps its old value, so each is first set far off, where the reader refuses it.
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tap_still = 1e3
  let tap_after_low = -1e3
  let tap_after_high = -1e3
  meas tran tap_still find v(xladder.l$tap) at=0
  meas tran tap_after_low find v(vr$tap) at=248n
  meas tran tap_after_high find v(vr$tap) at=448n
  let pedestal = (tap_after_low + tap_after_high) / 2 - tap_still
  echo "inn_pedestal{$tap}_v = $&pedestal"
end
echo "model_params: done"
.endc

.end
