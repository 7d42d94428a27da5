bolsterhold hold: VDD ripple against the held value, comparators clocked

.param ripple=0 frequency=1e6 phase=0

* supply with a free-running ripple, references through 50 Ohm
Vdd vdd 0 sin({vdd} {ripple} {frequency} 0 0 {phase})
Vrefh refh_src 0 {vrefh}
Rrefh refh_src vrefh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src vrefl 50

* input at mid-window through 1 kOhm
Vin in_src 0 0.9
Rin in_src vin 1k
Cin vin 0 20f
* wire estimate: input pin to the switch, about 200 um of met2

* clocks through 50 Ohm: track 0-40 ns, comparators rising at 50 ns
Vcktrk cktrk_src 0 pulse(0 {vdd} 0 200p 200p 39.8n 100n)
Rcktrk cktrk_src cktrk 50
Vckcmp ckcmp_src 0 pulse(0 {vdd} 50n 200p 200p 44.8n 100n)
Rckcmp ckcmp_src ckcmp 50

* converting: trk_en high, comparators clocked, plates parked
Rtrken vdd trken 50
Vlow low_src 0 0
Rlow low_src low 50
Xtrk cktrk trken 0 0 vdd vdd trk sky130_fd_sc_hd__and2_1
Xcktap cktrk 0 0 vdd vdd tapclk sky130_fd_sc_hd__clkbuf_4
Ctapclk tapclk 0 30f
* wire estimate: tap switch clock along the ladder, about 300 um
Xckcmp ckcmp 0 0 vdd vdd cmpclk sky130_fd_sc_hd__clkbuf_4
Ccmpclk cmpclk 0 30f
* wire estimate: clock spine along 15 comparators, about 300 um
Xbc0 low 0 0 vdd vdd pc0 sky130_fd_sc_hd__buf_2
Xbc1 low 0 0 vdd vdd pc1 sky130_fd_sc_hd__buf_2
Xbc2 low 0 0 vdd vdd pc2 sky130_fd_sc_hd__buf_2
Xbc3 low 0 0 vdd vdd pc3 sky130_fd_sc_hd__buf_2
Xbf0 low 0 0 vdd vdd pf0 sky130_fd_sc_hd__buf_2
Xbf1 low 0 0 vdd vdd pf1 sky130_fd_sc_hd__buf_2
Xbf2 low 0 0 vdd vdd pf2 sky130_fd_sc_hd__buf_2
Xbf3 low 0 0 vdd vdd pf3 sky130_fd_sc_hd__buf_2
Xbf4 low 0 0 vdd vdd pf4 sky130_fd_sc_hd__buf_2
Xbf5 low 0 0 vdd vdd pf5 sky130_fd_sc_hd__buf_2

* front end
Xsw vin vhold trk vdd 0 bh_bootsw
Xhold vhold pc0 pc1 pc2 pc3 pf0 pf1 pf2 pf3 pf4 pf5 vrefh vdd 0 bh_hold
Cvhold vhold 0 15f
* wire estimate: VHOLD on met4 to 15 comparator inputs, about 250 um

* ladder and the 15 comparator inputs
Xladder vrefh vrefl tapclk vr1 vr2 vr3 vr4 vr5 vr6 vr7 vr8 vr9 vr10 vr11 vr12 vr13 vr14 vr15
+ vdd 0 bh_ladder
Xbias nb vdd 0 bh_bias
Xcmp1 vhold vr1 cmpclk nb q1 qb1 vdd 0 bh_cmp
Xcmp2 vhold vr2 cmpclk nb q2 qb2 vdd 0 bh_cmp
Xcmp3 vhold vr3 cmpclk nb q3 qb3 vdd 0 bh_cmp
Xcmp4 vhold vr4 cmpclk nb q4 qb4 vdd 0 bh_cmp
Xcmp5 vhold vr5 cmpclk nb q5 qb5 vdd 0 bh_cmp
Xcmp6 vhold vr6 cmpclk nb q6 qb6 vdd 0 bh_cmp
Xcmp7 vhold vr7 cmpclk nb q7 qb7 vdd 0 bh_cmp
Xcmp8 vhold vr8 cmpclk nb q8 qb8 vdd 0 bh_cmp
Xcmp9 vhold vr9 cmpclk nb q9 qb9 vdd 0 bh_cmp
Xcmp10 vhold vr10 cmpclk nb q10 qb10 vdd 0 bh_cmp
Xcmp11 vhold vr11 cmpclk nb q11 qb11 vdd 0 bh_cmp
Xcmp12 vhold vr12 cmpclk nb q12 qb12 vdd 0 bh_cmp
Xcmp13 vhold vr13 cmpclk nb q13 qb13 vdd 0 bh_cmp
Xcmp14 vhold vr14 cmpclk nb q14 qb14 vdd 0 bh_cmp
Xcmp15 vhold vr15 cmpclk nb q15 qb15 vdd 0 bh_cmp

* Resolve the sub-millivolt figures: the default reltol of 1e-3 leaves about 1 mV of error on a
* 1 V node. reltol 1e-4 with a voltage tolerance of 0.1 uV gave the shifts within 10 uV of reltol
* 1e-5 in half the time. KLU took the channel about a quarter faster than the default solver.
.option reltol=1e-4 vntol=1e-7
.option klu

.control
save v(vhold)

* Compare each run with the run without ripple on one 0.5 ns grid. The switch opens by 41 ns
* into a sample, so each 50 ns window starts there. Without ripple the third sample and every
* later one agree to 0.1 uV and the second differs from them by 5 uV, so the reference is three
* samples long and its third stands for every later one.
alterparam ripple=0
reset
tran 0.5n 291n 0 2n
linearize v(vhold)
let reference = v(vhold)
set referenceplot = $curplot
set suffix = .reference
echo "hold: reference run of 3 samples done in plot $referenceplot"

* The 1 MHz ripple moves 36 degrees against the sampling edge every sample, so samples 1 to 10
* of one run see ten phases, 0 to 324 degrees from the edge at 140 ns. The settled figures leave
* out 50-55 ns of each sample, where the decision kick on VHOLD is crossed at a supply-dependent
* instant.
alterparam ripple=0.05
alterparam frequency=1e6
alterparam phase=309.6
reset
tran 0.5n 1091n 0 2n
linearize v(vhold)
let reference = $referenceplot$suffix
set worst1 = 0
set settled1 = 0
set worst10 = 0
set settled10 = 0
let k = 1
while k le 10
  * window of 41-91 ns on the 0.5 ns grid, and its parts before 50 ns and after 55 ns
  let first = 200 * k + 82
  let counterpart = (k + 2 - abs(k - 2)) / 2
  let match = 200 * counterpart + 82
  let difference = abs(v(vhold)[first,first + 100] - reference[match,match + 100])
  let shift = 1000 * vecmax(difference)
  let before = vecmax(difference[0,17])
  let after = vecmax(difference[29,100])
  let settled = 1000 * (before + after + abs(before - after)) / 2
  let phase = 36 * (k - 1)
  echo "hold: 1 MHz, sample $&k at $&phase degrees: $&shift mV, $&settled mV outside the decision edge"
  if shift gt $worst1
    set worst1 = "$&shift"
  end
  if settled gt $settled1
    set settled1 = "$&settled"
  end
  let k = k + 1
end

* A 10 MHz ripple keeps its phase at every sample, so each of four phases takes its own run of
* two samples, judged on the second against the second sample of the reference.
foreach target 0 90 180 270
  let start = $target - 360 * 1e7 * 140e-9
  let start = start - 360 * floor(start / 360)
  set start = "$&start"
  alterparam ripple=0.05
  alterparam frequency=1e7
  alterparam phase=$start
  reset
  tran 0.5n 191n 0 2n
  linearize v(vhold)
  let last = length(v(vhold)) - 1
  let reference = $referenceplot$suffix
  let difference = abs(v(vhold) - reference[0,last])
  let window = (time ge 141n) * (time le 191n)
  let outside = window * ((time lt 150n) + (time gt 155n))
  let shift = 1000 * vecmax(window * difference)
  let settled = 1000 * vecmax(outside * difference)
  echo "hold: 10 MHz, phase $target: $&shift mV, $&settled mV outside the decision edge"
  if shift gt $worst10
    set worst10 = "$&shift"
  end
  if settled gt $settled10
    set settled10 = "$&settled"
  end
end

echo "ripple_shift_mv = $worst1"
echo "ripple10_shift_mv = $worst10"
echo "ripple_shift_settled_mv = $settled1"
echo "ripple10_shift_settled_mv = $settled10"
.endc
.end
