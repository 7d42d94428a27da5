bolsterhold comparator kick on the held input against VDD

.param vstep=10
.param vsupply=0
.param vcentre={vrefl + 0.5*(vrefh - vrefl)}

* supply and references
Vdd vdd 0 {vdd + vsupply}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src refh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src refl 50

* track clock, high 0-40 ns
Vtrk trk_src 0 pulse({vdd + vsupply} 0 40n 200p 200p 60n 100n)
Rtrk trk_src trk_in 50
Xtrkbuf trk_in 0 0 vdd vdd ts sky130_fd_sc_hd__clkbuf_4
Cts ts 0 30f
* wire estimate: tap clock along the ladder, about 300 um
Xtrkinv ts 0 0 vdd vdd tsb sky130_fd_sc_hd__inv_1

* comparator clock, rising at 50 ns
Vcmp cmp_src 0 pulse(0 {vdd + vsupply} 50n 200p 200p 45n 100n)
Rcmp cmp_src cmp_in 50
Xcmpbuf cmp_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cclk clk 0 90f
* estimate: the other 14 comparator clock inputs (about 4 fF each) and 30 fF of spine

* INP source and its sampling switch
Vinp inp_src 0 {vcentre + vstep*1e-3}
Rinp inp_src inp_rs 1k
XSN inp_rs ts inp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP inp_rs tsb inp inp_rs sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INP holds on its share of Csum, as INN does
XCINP inp 0 bh_ladder_share
CWINP inp 0 1f
* wire estimate: as each ladder tap

* ladder, tap 8 feeds the comparator and the other taps keep their own capacitors
XLADDER refh refl ts vr1 vr2 vr3 vr4 vr5 vr6 vr7 vr8 vr9 vr10 vr11 vr12 vr13 vr14 vr15 vdd 0
+ bh_ladder

* comparator and its encoder load
Xbias nb vdd 0 bh_bias
XCMP inp vr8 clk nb q qb vdd 0 bh_cmp
Xloadq q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_1
Xloadqb qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(inp) v(vr8)
set worst = 0

* Take the shift of the held INP from before CLK to late in the decision, at VDD and 50 mV above.
* One comparator on Csum/15 moves its INP as fifteen move VHOLD on Csum.
foreach step 10 -10
  alterparam vstep = $step
  alterparam vsupply = 0
  reset
  tran 0.1n 92n
  linearize v(inp) v(vr8)
  let shift = 1000 * (v(inp)[900] - v(inp)[495])
  let shift_inn = 1000 * (v(vr8)[900] - v(vr8)[495])
  set shift_low = "$&shift"
  set shift_inn_low = "$&shift_inn"
  destroy all

  alterparam vsupply = 0.05
  reset
  tran 0.1n 92n
  linearize v(inp) v(vr8)
  let shift = 1000 * (v(inp)[900] - v(inp)[495])
  let shift_inn = 1000 * (v(vr8)[900] - v(vr8)[495])
  let slope = (shift - $shift_low) / 0.05
  let slope_inn = (shift_inn - $shift_inn_low) / 0.05
  echo "cmp_kick: INP $step mV from the tap, decision kick $shift_low mV on INP, $shift_inn_low mV on INN"
  echo "cmp_kick: INP moves $&slope mV and INN $&slope_inn mV per volt of VDD"
  if abs(slope) gt abs($worst)
    set worst = "$&slope"
  end
  destroy all
end
echo "kick_vdd_mv_per_v = $worst"
.endc

.end
