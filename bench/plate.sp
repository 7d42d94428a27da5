bolsterhold plate: fine step at three held levels, row drift and plate settling, comparators clocked

* supply, references and the input
Vdd vdd 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src vrefh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src vrefl 50
Vin in_src 0 pwl(0 0.724 150n 0.724 151n 0.864 350n 0.864 351n 1.004 550n 1.004 551n 0.74)
Rin in_src vin 1k
Cin vin 0 20f
* wire estimate: input pin to the switch, about 200 um of met2

* clocks through 50 Ohm, track 0-40 ns and decision 50-95 ns of every 100 ns
Vcktrk cktrk_src 0 pulse(0 {vdd} 0 200p 200p 39.8n 100n)
Rcktrk cktrk_src cktrk 50
Vckcmp ckcmp_src 0 pulse(0 {vdd} 50n 200p 200p 44.8n 100n)
Rckcmp ckcmp_src ckcmp 50

* Track in cycles 0, 2, 4, 6 and 23; trk_en, F and C move at the fall of CK_CMP as bh_seq moves
* them. The last coarse move is followed by a track, as every row start is in the channel.
Vtrken trken_src 0 pwl(0 {vdd} 95n {vdd} 95.2n 0 195n 0 195.2n {vdd} 295n {vdd} 295.2n 0 395n 0
+ 395.2n {vdd} 495n {vdd} 495.2n 0 595n 0 595.2n {vdd} 695n {vdd} 695.2n 0 2295n 0 2295.2n {vdd})
Rtrken trken_src trken 50
Xtrk cktrk trken 0 0 vdd vdd trk sky130_fd_sc_hd__and2_1
Xcktap cktrk 0 0 vdd vdd tapclk sky130_fd_sc_hd__clkbuf_4
Ctapclk tapclk 0 30f
* wire estimate: tap switch clock along the ladder, about 300 um
Xckcmp ckcmp 0 0 vdd vdd cmpclk sky130_fd_sc_hd__clkbuf_4
Ccmpclk cmpclk 0 30f
* wire estimate: clock spine along 15 comparators, about 300 um

* plate bits through 50 Ohm and the kit buffers of the channel
* F = 63 in cycles 1, 3 and 5; C = 15 from cycle 7 to cycle 22, then 0 for a track at 0.74 V
Vf f_src 0 pwl(0 0 95n 0 95.2n {vdd} 195n {vdd} 195.2n 0 295n 0 295.2n {vdd} 395n {vdd} 395.2n 0
+ 495n 0 495.2n {vdd} 595n {vdd} 595.2n 0)
Vc c_src 0 pwl(0 0 695n 0 695.2n {vdd} 2295n {vdd} 2295.2n 0)
Rf f_src fbit 50
Rc c_src cbit 50
Xbf0 fbit 0 0 vdd vdd pf0 sky130_fd_sc_hd__buf_2
Xbf1 fbit 0 0 vdd vdd pf1 sky130_fd_sc_hd__buf_2
Xbf2 fbit 0 0 vdd vdd pf2 sky130_fd_sc_hd__buf_2
Xbf3 fbit 0 0 vdd vdd pf3 sky130_fd_sc_hd__buf_2
Xbf4 fbit 0 0 vdd vdd pf4 sky130_fd_sc_hd__buf_2
Xbf5 fbit 0 0 vdd vdd pf5 sky130_fd_sc_hd__buf_2
Xbc0 cbit 0 0 vdd vdd pc0 sky130_fd_sc_hd__buf_2
Xbc1 cbit 0 0 vdd vdd pc1 sky130_fd_sc_hd__buf_2
Xbc2 cbit 0 0 vdd vdd pc2 sky130_fd_sc_hd__buf_2
Xbc3 cbit 0 0 vdd vdd pc3 sky130_fd_sc_hd__buf_2

* front end
Xsw vin vhold trk vdd 0 bh_bootsw
Xhold vhold pc0 pc1 pc2 pc3 pf0 pf1 pf2 pf3 pf4 pf5 vrefh vdd 0 bh_hold
Cvhold vhold 0 15f
* wire estimate: VHOLD on met4 to 15 comparator inputs, about 250 um

* ladder, bias and the 15 comparators with the encoder as their load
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
Xenc q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 b0 b1 b2 b3 vdd 0 bh_enc

* Keep reltol at 1e-4 and the voltage tolerance at 1 uV: the figures are differences of held
* values taken at the same phase, and 1e-5 would take the run past its time budget.
.option reltol=1e-4 vntol=1e-6

.control
save v(vhold) v(vrefh) v(xhold.pf0) v(xhold.pf1) v(xhold.pf2) v(xhold.pf3) v(xhold.pf4)
+ v(xhold.pf5) v(xhold.pc0) v(xhold.pc1) v(xhold.pc2) v(xhold.pc3)
echo "plate: three rows of F = 0 and 63, then 16 decisions at coarse level 15"
* Let the step grow to 5 ns between edges. KLU took this deck four times as long as the
* default solver, and Gear integration rejected more steps.
tran 1n 2340n 0 5n
echo "plate: run done, measuring"

* held values 49 ns into each cycle, before its decision
meas tran low0 find v(vhold) at=49n
meas tran low63 find v(vhold) at=149n
meas tran mid0 find v(vhold) at=249n
meas tran mid63 find v(vhold) at=349n
meas tran high0 find v(vhold) at=449n
meas tran high63 find v(vhold) at=549n
meas tran row0 find v(vhold) at=649n
meas tran first find v(vhold) at=749n
meas tran last find v(vhold) at=2249n

* fine step in each row, its spread and the smallest span
let steplow = 1000 * (low63 - low0) / 63
let stepmid = 1000 * (mid63 - mid0) / 63
let stephigh = 1000 * (high63 - high0) / 63
let centrelow = (low63 + low0) / 2
let centremid = (mid63 + mid0) / 2
let centrehigh = (high63 + high0) / 2
echo "plate: rows centred at $&centrelow, $&centremid and $&centrehigh V"
let largest = (steplow + stepmid + abs(steplow - stepmid)) / 2
let largest = (largest + stephigh + abs(largest - stephigh)) / 2
let smallest = (steplow + stepmid - abs(steplow - stepmid)) / 2
let smallest = (smallest + stephigh - abs(smallest - stephigh)) / 2
let linearity = 100 * (largest - smallest) / stepmid
let span = 63 * smallest / 20
echo "fine_step_low_mv = $&steplow"
echo "fine_step_mid_mv = $&stepmid"
echo "fine_step_high_mv = $&stephigh"
echo "step_linearity_pct = $&linearity"
echo "fine_span_lsb = $&span"

* coarse move and the drift over its first 16 decisions
let coarse = (first - row0) / 0.02
let drift = 1000 * abs(last - first)
echo "plate: coarse level 15 held at $&first V"
echo "coarse_span_lsb = $&coarse"
echo "row_drift_mv = $&drift"

* plates 40 ns after each move, against VREFH after a rise and VSS after a fall
let worst = 0
meas tran rail135 find v(vrefh) at=135n
meas tran rail735 find v(vrefh) at=735n
foreach plate pf0 pf1 pf2 pf3 pf4 pf5
  meas tran up find v(xhold.$plate) at=135n
  meas tran down find v(xhold.$plate) at=235n
  let error = 1000 * ((abs(rail135 - up) + abs(down) + abs(abs(rail135 - up) - abs(down))) / 2)
  echo "plate $plate: $&error mV"
  let worst = (worst + error + abs(worst - error)) / 2
end
foreach plate pc0 pc1 pc2 pc3
  meas tran up find v(xhold.$plate) at=735n
  meas tran down find v(xhold.$plate) at=2335n
  let error = 1000 * ((abs(rail735 - up) + abs(down) + abs(abs(rail735 - up) - abs(down))) / 2)
  echo "plate $plate: $&error mV"
  let worst = (worst + error + abs(worst - error)) / 2
end
echo "plate_settle_mv = $&worst"
.endc
.end
