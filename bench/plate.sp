bolsterhold plate: fine and coarse steps of the injection arrays and plate settling

* supply, references and the calibration input
Vdd vdd 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src vrefh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src vrefl 50
Vin in_src 0 0.74
Rin in_src vin 1k
Cin vin 0 20f
* wire estimate: input pin to the switch, about 200 um of met2

* one 40 ns track, then hold for the rest of the run
Vcktrk cktrk_src 0 pwl(0 0 0.1n {vdd} 40n {vdd} 40.2n 0)
Rcktrk cktrk_src cktrk 50
Rtrken vdd trken 50
Vlow low_src 0 0
Rlow low_src low 50
Xtrk cktrk trken 0 0 vdd vdd trk sky130_fd_sc_hd__and2_1
Xcktap cktrk 0 0 vdd vdd tapclk sky130_fd_sc_hd__clkbuf_4
Ctapclk tapclk 0 30f
* wire estimate: tap switch clock along the ladder, about 300 um
Xckcmp low 0 0 vdd vdd cmpclk sky130_fd_sc_hd__clkbuf_4
Ccmpclk cmpclk 0 30f
* wire estimate: clock spine along 15 comparators, about 300 um

* plate bits through 50 Ohm and the kit buffers of the channel
* 100 ns: F = 63; 200 ns: F = 0, C = 1; 300 ns: C = 14; 400 ns: C = 0
Vf f_src 0 pwl(0 0 99.9n 0 100.1n {vdd} 199.9n {vdd} 200.1n 0)
Vc0 c0_src 0 pwl(0 0 199.9n 0 200.1n {vdd} 299.9n {vdd} 300.1n 0)
Vchigh chigh_src 0 pwl(0 0 299.9n 0 300.1n {vdd} 399.9n {vdd} 400.1n 0)
Rf f_src fbit 50
Rc0 c0_src c0bit 50
Rchigh chigh_src chighbit 50
Xbf0 fbit 0 0 vdd vdd pf0 sky130_fd_sc_hd__buf_2
Xbf1 fbit 0 0 vdd vdd pf1 sky130_fd_sc_hd__buf_2
Xbf2 fbit 0 0 vdd vdd pf2 sky130_fd_sc_hd__buf_2
Xbf3 fbit 0 0 vdd vdd pf3 sky130_fd_sc_hd__buf_2
Xbf4 fbit 0 0 vdd vdd pf4 sky130_fd_sc_hd__buf_2
Xbf5 fbit 0 0 vdd vdd pf5 sky130_fd_sc_hd__buf_2
Xbc0 c0bit 0 0 vdd vdd pc0 sky130_fd_sc_hd__buf_2
Xbc1 chighbit 0 0 vdd vdd pc1 sky130_fd_sc_hd__buf_2
Xbc2 chighbit 0 0 vdd vdd pc2 sky130_fd_sc_hd__buf_2
Xbc3 chighbit 0 0 vdd vdd pc3 sky130_fd_sc_hd__buf_2

* front end
Xsw vin vhold trk vdd 0 bh_bootsw
Xhold vhold pc0 pc1 pc2 pc3 pf0 pf1 pf2 pf3 pf4 pf5 vrefh vdd 0 bh_hold
Cvhold vhold 0 15f
* wire estimate: VHOLD on met4 to 15 comparator inputs, about 250 um

* ladder and the 15 comparator inputs, in reset
Xladder vrefh vrefl tapclk vr1 vr2 vr3 vr4 vr5 vr6 vr7 vr8 vr9 vr10 vr11 vr12 vr13 vr14 vr15
+ vdd 0 bh_ladder
Xcmp1 vhold vr1 cmpclk q1 qb1 vdd 0 bh_cmp
Xcmp2 vhold vr2 cmpclk q2 qb2 vdd 0 bh_cmp
Xcmp3 vhold vr3 cmpclk q3 qb3 vdd 0 bh_cmp
Xcmp4 vhold vr4 cmpclk q4 qb4 vdd 0 bh_cmp
Xcmp5 vhold vr5 cmpclk q5 qb5 vdd 0 bh_cmp
Xcmp6 vhold vr6 cmpclk q6 qb6 vdd 0 bh_cmp
Xcmp7 vhold vr7 cmpclk q7 qb7 vdd 0 bh_cmp
Xcmp8 vhold vr8 cmpclk q8 qb8 vdd 0 bh_cmp
Xcmp9 vhold vr9 cmpclk q9 qb9 vdd 0 bh_cmp
Xcmp10 vhold vr10 cmpclk q10 qb10 vdd 0 bh_cmp
Xcmp11 vhold vr11 cmpclk q11 qb11 vdd 0 bh_cmp
Xcmp12 vhold vr12 cmpclk q12 qb12 vdd 0 bh_cmp
Xcmp13 vhold vr13 cmpclk q13 qb13 vdd 0 bh_cmp
Xcmp14 vhold vr14 cmpclk q14 qb14 vdd 0 bh_cmp
Xcmp15 vhold vr15 cmpclk q15 qb15 vdd 0 bh_cmp

* Resolve the sub-millivolt figures: the default reltol of 1e-3 leaves about 1 mV of error on a
* 1 V node, which a plate or a held value then shows as a false offset.
.option reltol=1e-5

.control
save v(vhold) v(vrefh) v(xhold.pf0) v(xhold.pf1) v(xhold.pf2) v(xhold.pf3) v(xhold.pf4)
+ v(xhold.pf5) v(xhold.pc0) v(xhold.pc1) v(xhold.pc2) v(xhold.pc3)
tran 1n 500n
echo "plate: run done, measuring"

* held values before and after each move
meas tran held0 find v(vhold) at=95n
meas tran held63 find v(vhold) at=195n
meas tran heldc0 find v(vhold) at=295n
meas tran heldend find v(vhold) at=495n
let finestep = 1000 * (held63 - held0) / 63
let finespan = (held63 - held0) / 0.02
let coarsestep = (heldc0 - held0) / 0.02
let drift = 1000 * (heldend - held0)
echo "fine_step_mv = $&finestep"
echo "fine_span_lsb = $&finespan"
echo "coarse_step_lsb = $&coarsestep"
echo "hold_drift_mv = $&drift"

* plates 40 ns after each move, against VREFH after a rise and VSS after a fall
let worst = 0
meas tran rail140 find v(vrefh) at=140n
meas tran rail240 find v(vrefh) at=240n
meas tran rail340 find v(vrefh) at=340n
foreach plate pf0 pf1 pf2 pf3 pf4 pf5
  meas tran up find v(xhold.$plate) at=140n
  meas tran down find v(xhold.$plate) at=240n
  let error = 1000 * ((abs(rail140 - up) + abs(down) + abs(abs(rail140 - up) - abs(down))) / 2)
  echo "plate $plate: $&error mV"
  let worst = (worst + error + abs(worst - error)) / 2
end
meas tran up find v(xhold.pc0) at=240n
meas tran down find v(xhold.pc0) at=340n
let error = 1000 * ((abs(rail240 - up) + abs(down) + abs(abs(rail240 - up) - abs(down))) / 2)
echo "plate pc0: $&error mV"
let worst = (worst + error + abs(worst - error)) / 2
foreach plate pc1 pc2 pc3
  meas tran up find v(xhold.$plate) at=340n
  meas tran down find v(xhold.$plate) at=440n
  let error = 1000 * ((abs(rail340 - up) + abs(down) + abs(abs(rail340 - up) - abs(down))) / 2)
  echo "plate $plate: $&error mV"
  let worst = (worst + error + abs(worst - error)) / 2
end
echo "plate_settle_mv = $&worst"
.endc
.end
