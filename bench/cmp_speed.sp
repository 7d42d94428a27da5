bolsterhold comparator decision time, 1 mV at the lowest tap

.param vthr=0
.param vfirst=-10
.param vsecond=0

* supply and references, the comparator on its own supply
Vdd vdd 0 {vdd}
Vcmpdd vddc 0 {vdd}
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

* INP source, vfirst from the threshold in the first sample and vsecond in the second
Vinp inp_src 0 pwl(0 {vrefl + 0.02 + (vthr + vfirst)*1e-3} 90n {vrefl + 0.02 + (vthr + vfirst)*1e-3}
+ 90.2n {vrefl + 0.02 + (vthr + vsecond)*1e-3})
Rinp inp_src inp_rs 1k
XSN inp_rs ts inp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP inp_rs tsb inp inp_rs sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INP holds on its share of Csum, as INN does
XCINP inp 0 bh_ladder_share
CWINP inp 0 1f
* wire estimate: as each ladder tap

* Take tap 1, the lowest input common mode and so the slowest decision.
XLADDER refh refl ts vr1 vr2 vr3 vr4 vr5 vr6 vr7 vr8 vr9 vr10 vr11 vr12 vr13 vr14 vr15 vdd 0
+ bh_ladder

* comparator and its encoder load
Xbias nb vdd 0 bh_bias
XCMP inp vr1 clk nb q qb vddc 0 bh_cmp
Xloadq q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_1
Xloadqb qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set worst = 0
set power_worst = 0
set failed = 0
set held_first = 0
set held_count = 0

* The first sample sets the latch 10 mV to one side, the second decides 1 mV to the other.
foreach prime -10 10
  echo "cmp_speed: threshold search at tap 1 after a sample at $prime mV"
  alterparam vfirst = $prime
  alterparam vsecond = 0
  set low = -16
  set high = 16
  set count_low = 0
  set count_high = 0
  set diff_low = 0
  set diff_high = 0
  repeat 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vthr = $middle
    reset
    * Let the step grow to 2 ns: the search reads levels, and the timed run below keeps 20 ps
    tran 0.1n 192n 0 2n
    linearize v(q) v(inp) v(vr1)
    let held = 1000 * (v(inp)[1495] - v(vr1)[1495])
    set held = "$&held"
    if v(q)[1900] gt 0.8
      set high = $middle
      set diff_high = $held
      set count_high = 1
    else
      set low = $middle
      set diff_low = $held
      set count_low = 1
    end
    destroy all
  end
  if $count_low * $count_high eq 0
    echo "cmp_speed: ERROR the search did not bracket the threshold within +-16 mV"
    set failed = 1
  else
    let threshold = ($low + $high) / 2
    let held_threshold = ($diff_low + $diff_high) / 2
    echo "cmp_speed: threshold $&threshold mV from the tap 1 source value, $&held_threshold mV held"

    * compare the held thresholds after the two priming samples
    if $held_count eq 0
      set held_first = "$&held_threshold"
      set held_count = 1
    else
      let hysteresis = abs(held_threshold - $held_first)
      set hysteresis = "$&hysteresis"
    end

    * decide 1 mV past the threshold and time the edge of Q or QB
    alterparam vthr = $&threshold
    if $prime lt 0
      alterparam vsecond = 1
    else
      alterparam vsecond = -1
    end
    reset
    tran 0.1n 200n 0 20p
    let half = 0.5 * v(vdd)[0]
    meas tran t_clk when v(clk)=half rise=2
    if $prime lt 0
      meas tran t_out when v(q)=half rise=1 from=150n to=195n
    else
      meas tran t_out when v(qb)=half rise=1 from=150n to=195n
    end
    let decision = 1e9 * (t_out - t_clk)
    echo "cmp_speed: 1 mV decided in $&decision ns"

    * take the comparator supply power over the second sample
    meas tran i_cmp avg i(vcmpdd) from=100n to=200n
    let power = -1e6 * v(vdd)[0] * i_cmp
    echo "cmp_speed: comparator power $&power uW at 10 MS/s"
    if power gt $power_worst
      set power_worst = "$&power"
    end
    if decision gt $worst
      set worst = "$&decision"
    end
    destroy all
  end
end

* Print an impossible time when a search failed, so the row fails.
if $failed gt 0
  echo "decision_ns = 999"
  echo "cmp_power_uw = 999"
  echo "hysteresis_mv = 999"
else
  echo "decision_ns = $worst"
  echo "cmp_power_uw = $power_worst"
  echo "hysteresis_mv = $hysteresis"
end
.endc

.end
