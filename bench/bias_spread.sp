bolsterhold bias spread: the 15 preamplifier tails against the typical tail, with mismatch

* supply up in 100 ns, then held
Vsupply vsrc 0 pwl(0 0 100n {vdd})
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
save v(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @m.xcmp{$k}.xmt.msky130_fd_pr__pfet_01v8[id]
end
echo "bias_spread: supply up in 100 ns, tails read at 550 ns"
tran 1n 600n

* Compare every tail with the typical tail current, 1.252 uA, taken from comparator 8 in
* `signoff sim signoff/bolsterhold.toml bias --corner tt --samples 0`.
let typical = 1.2518e-6
let spread = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let each = @m.xcmp{$k}.xmt.msky130_fd_pr__pfet_01v8[id]
  meas tran value find each at=550n
  let deviation = abs(value - typical)
  let spread = (spread + deviation + abs(spread - deviation)) / 2
  if $k eq 8
    echo "bias_spread: comparator 8 tail at $&value A"
  end
end
let spread = 100 * spread / typical
echo "spread_pct = $&spread"
.endc
.end
