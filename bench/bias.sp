bolsterhold bias: start-up and stability of the comparator bias with 15 preamplifiers

.param ramp=1u

* supply ramp of {ramp} from 0, then a 20 mV step 1 us after it for the loop's settling
Vsupply vsrc 0 pwl(0 0 {ramp} {vdd} {ramp + 1u} {vdd} {ramp + 1.0002u} {vdd + 0.02})
Rsupply vsrc vdd 0.5

* comparator inputs across the window, clock low as in the track phase
Vinp inp_src 0 0.9
Rinp inp_src inp 1k
Vladder ladder_src 0 0.9
Rladder ladder_src inn 1k
Vclk clk_src 0 0
Rclk clk_src clk 50

* bias and its 15 preamplifier loads
Xbias nb vdd 0 bh_bias
Xcmp1 inp inn clk nb q1 qb1 vdd 0 bh_cmp
Xcmp2 inp inn clk nb q2 qb2 vdd 0 bh_cmp
Xcmp3 inp inn clk nb q3 qb3 vdd 0 bh_cmp
Xcmp4 inp inn clk nb q4 qb4 vdd 0 bh_cmp
Xcmp5 inp inn clk nb q5 qb5 vdd 0 bh_cmp
Xcmp6 inp inn clk nb q6 qb6 vdd 0 bh_cmp
Xcmp7 inp inn clk nb q7 qb7 vdd 0 bh_cmp
Xcmp8 inp inn clk nb q8 qb8 vdd 0 bh_cmp
Xcmp9 inp inn clk nb q9 qb9 vdd 0 bh_cmp
Xcmp10 inp inn clk nb q10 qb10 vdd 0 bh_cmp
Xcmp11 inp inn clk nb q11 qb11 vdd 0 bh_cmp
Xcmp12 inp inn clk nb q12 qb12 vdd 0 bh_cmp
Xcmp13 inp inn clk nb q13 qb13 vdd 0 bh_cmp
Xcmp14 inp inn clk nb q14 qb14 vdd 0 bh_cmp
Xcmp15 inp inn clk nb q15 qb15 vdd 0 bh_cmp

.control
set num_threads=1
save v(vdd) v(nb)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @m.xcmp{$k}.xmt.msky130_fd_pr__pfet_01v8[id]
end

* Run the 1 us ramp: sample k decides at 50 ns into its 100 ns cycle, and sample 1 is the first
* decision after VDD passes 90 %, so sample 2 is at 1.05 us.
echo "bias: 1 us VDD ramp, then a 20 mV supply step at 2 us"
tran 1n 2.5u
let tail = @m.xcmp8.xmt.msky130_fd_pr__pfet_01v8[id]
meas tran settled find tail at=1.95u
meas tran sample2 find tail at=1.05u
let startup = 100 * abs(sample2 - settled) / settled

* A generator that never starts also reads as settled, so a tail below half of the typical
* 1.252 uA (bench/bias_spread.sp) counts as a failed start.
if settled lt 0.626e-6
  echo "bias: the tail never started, $&settled A at 1.95 us"
  let startup = 100
end
echo "bias_startup_pct = $&startup"

* find the supply at which the tail first comes within 1 %
let error = abs(tail - settled) / settled
meas tran within when error=0.01 fall=1
meas tran vdd_within find v(vdd) at=within
echo "bias_within_vdd = $&vdd_within"

* Take the settling after the 20 mV step as the loop's stability: a stable loop settles in a few
* of its time constants, and ringing or a latch-up would leave the tail outside 0.1 %.
meas tran stepped find tail at=2.45u
let error = abs(tail - stepped) / stepped
meas tran step_settled when error=0.001 fall=last from=2u
let step_ns = 1e9 * (step_settled - 2u)
let step_pct = 100 * (stepped - settled) / settled
echo "bias: a 20 mV step moves the tail by $&step_pct %"
echo "bias_step_settle_ns = $&step_ns"

echo "bias: comparator 8 tail at $&settled A"
set settled_value = "$&settled"
destroy all

* Run the 100 us ramp and compare the tail 0.9 us after the ramp, before the step, with the fast
* ramp's settled value.
echo "bias: 100 us VDD ramp"
alterparam ramp=100u
reset
save v(vdd) @m.xcmp8.xmt.msky130_fd_pr__pfet_01v8[id]
tran 100n 102u
let tail = @m.xcmp8.xmt.msky130_fd_pr__pfet_01v8[id]
meas tran slow find tail at=100.9u
let slow_pct = 100 * abs(slow - $settled_value) / $settled_value
echo "bias_slow_startup_pct = $&slow_pct"
.endc
.end
