bolsterhold comparator offset split, preamplifier against the whole comparator at tap 8

.param vstep=0
.param vcentre={vrefl + 0.5*(vrefh - vrefl)}

* supply and references
Vdd vdd 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src refh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src refl 50

* track clock, high 0-40 ns
Vtrk trk_src 0 pulse({vdd} 0 40n 200p 200p 60n 100n)
Rtrk trk_src trk_in 50
Xtrkbuf trk_in 0 0 vdd vdd ts sky130_fd_sc_hd__clkbuf_4
Cts ts 0 30f
* wire estimate: tap clock along the ladder, about 300 um
Xtrkinv ts 0 0 vdd vdd tsb sky130_fd_sc_hd__inv_1

* comparator clock, rising at 50 ns
Vcmp cmp_src 0 pulse(0 {vdd} 50n 200p 200p 45n 100n)
Rcmp cmp_src cmp_in 50
Xcmpbuf cmp_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cclk clk 0 90f
* estimate: the other 14 comparator clock inputs (about 4 fF each) and 30 fF of spine

* INP source and its sampling switch
Vinp inp_base 0 {vcentre + vstep*1e-3}
* DC sweep source, zero in the search
Vsweep inp_src inp_base 0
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
save v(inp) v(vr8) v(q) v(xcmp.op) v(xcmp.om)
echo "offset: binary search of INP around tap 8, 9 steps over +-32 mV"

* start with the bracket in mV of the INP source against the tap
set low = -32
set high = 32
set diff_low = 0
set diff_high = 0
set count_low = 0
set count_high = 0
set step = 1

repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vstep = $middle
  * A 1 ns TSTEP lets the step control resolve the decision; 0.1 ns took about three times as long
  reset
  tran 1n 92n
  linearize v(inp) v(vr8) v(q)

  * read the held inputs just before CLK rises, and Q late in the decision
  let held = 1000 * (v(inp)[49] - v(vr8)[49])
  let decision = v(q)[90]
  set held = "$&held"
  if decision gt 0.8
    set high = $middle
    set diff_high = $held
    set count_high = 1
    echo "offset: step $step source $middle mV held $held mV, Q high"
  else
    set low = $middle
    set diff_low = $held
    set count_low = 1
    echo "offset: step $step source $middle mV held $held mV, Q low"
  end
  let step = $step + 1
  set step = "$&step"
  destroy all
end

* Print an impossible offset when every decision went one way, so the row fails.
if $count_low * $count_high eq 0
  echo "offset: ERROR the search did not bracket the threshold within +-32 mV"
  echo "full_mv = 999"
else
  let offset = ($diff_low + $diff_high) / 2
  echo "full_mv = $&offset"
end

* Sweep INP at DC with CLK low and the track switch on, as the preamplifier sits before a
* decision, and take the input where OP and OM cross.
alterparam vstep = 0
reset
dc vsweep -0.04 0.04 0.25m
let preamp_out = v(xcmp.op) - v(xcmp.om)
let preamp_in = v(inp) - v(vr8)
meas dc preamp_v find preamp_in when preamp_out=0
let preamp_mv = 1000 * preamp_v
echo "preamp_mv = $&preamp_mv"
let preamp_gain = deriv(preamp_out) / deriv(preamp_in)
meas dc preamp_slope find preamp_gain when preamp_out=0
echo "offset: preamplifier gain $&preamp_slope at its crossing"
.endc

.end
