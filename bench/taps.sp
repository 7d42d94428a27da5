bolsterhold taps: ladder recovery from the decisions of earlier samples

* supply and references through their source impedances
Vdd vdd 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src refh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src refl 50

* tap clock, high 0-40 ns of every 100 ns, buffered as in the channel
Vtrk trk_src 0 pulse(0 {vdd} 0 200p 200p 39.8n 100n)
Rtrk trk_src trk_in 50
Xtrkbuf trk_in 0 0 vdd vdd ts sky130_fd_sc_hd__clkbuf_4
Cts ts 0 30f
* wire estimate: tap clock along the ladder, about 300 um

* comparator clock, rising at 50 ns, buffered as in the channel
Vcmp cmp_src 0 pulse(0 {vdd} 50n 200p 200p 44.8n 100n)
Rcmp cmp_src cmp_in 50
Xcmpbuf cmp_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cclk clk 0 30f
* wire estimate: clock spine along 15 comparators, about 300 um

* held input: below every tap for samples 0-4, above every tap for 5-9, below again for 10-14
* It moves during the track through 1 kOhm onto Csum, as VHOLD does.
Vin in_src 0 pwl(0 0.64 500n 0.64 500.2n 1.16 1000n 1.16 1000.2n 0.64)
Rin in_src vhold 1k
XCH1 vhold 0 taps_octet
XCH2 vhold 0 taps_octet
XCH3 vhold 0 taps_octet
XCH4 vhold 0 taps_octet
XCH5 vhold 0 taps_octet
XCH6 vhold 0 taps_octet
XCH7 vhold 0 taps_octet
XCH8 vhold 0 taps_octet
XCH9 vhold 0 taps_octet
XCH10 vhold 0 taps_octet
XCH11 vhold 0 taps_octet
XCH12 vhold 0 taps_octet
XCH13 vhold 0 taps_octet
XCH14 vhold 0 taps_octet
XCH15 vhold 0 taps_octet
XCH16 vhold 0 taps_octet
Cvhold vhold 0 15f
* wire estimate: VHOLD on met4 to 15 comparator inputs, about 250 um

* 1 pF of drawn units in place of the hold array
.subckt taps_octet TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
.ends taps_octet

* ladder, bias and flash
XLADDER refh refl ts vr1 vr2 vr3 vr4 vr5 vr6 vr7 vr8 vr9 vr10 vr11 vr12 vr13 vr14 vr15 vdd 0
+ bh_ladder
Xbias nb vdd 0 bh_bias
XCMP1 vhold vr1 clk nb q1 qb1 vdd 0 bh_cmp
XCMP2 vhold vr2 clk nb q2 qb2 vdd 0 bh_cmp
XCMP3 vhold vr3 clk nb q3 qb3 vdd 0 bh_cmp
XCMP4 vhold vr4 clk nb q4 qb4 vdd 0 bh_cmp
XCMP5 vhold vr5 clk nb q5 qb5 vdd 0 bh_cmp
XCMP6 vhold vr6 clk nb q6 qb6 vdd 0 bh_cmp
XCMP7 vhold vr7 clk nb q7 qb7 vdd 0 bh_cmp
XCMP8 vhold vr8 clk nb q8 qb8 vdd 0 bh_cmp
XCMP9 vhold vr9 clk nb q9 qb9 vdd 0 bh_cmp
XCMP10 vhold vr10 clk nb q10 qb10 vdd 0 bh_cmp
XCMP11 vhold vr11 clk nb q11 qb11 vdd 0 bh_cmp
XCMP12 vhold vr12 clk nb q12 qb12 vdd 0 bh_cmp
XCMP13 vhold vr13 clk nb q13 qb13 vdd 0 bh_cmp
XCMP14 vhold vr14 clk nb q14 qb14 vdd 0 bh_cmp
XCMP15 vhold vr15 clk nb q15 qb15 vdd 0 bh_cmp

* encoder as the load of the latches
XENC q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 b0 b1 b2 b3 vdd 0 bh_enc

* Resolve tens of microvolts on the taps: the default reltol leaves about 1 mV on a 1 V node.
.option reltol=1e-4 vntol=1e-7
.option klu

.control
set num_threads=1
save v(vr1) v(vr2) v(vr3) v(vr4) v(vr5) v(vr6) v(vr7) v(vr8) v(vr9) v(vr10) v(vr11) v(vr12)
+ v(vr13) v(vr14) v(vr15) v(q1) v(q15)
echo "taps: 15 samples, every decision flips at samples 5 and 10"
tran 1n 1500n 0 2n
linearize

* check that every comparator followed the input
let flips = (v(q1)[490] lt 0.9) + (v(q15)[490] lt 0.9) + (v(q1)[990] gt 0.9) + (v(q15)[990] gt 0.9)
let flips = flips + (v(q1)[1490] lt 0.9) + (v(q15)[1490] lt 0.9)
if flips lt 6
  echo "taps: the comparators did not follow the input"
end

* Compare each INN 40 ns after TS rises in the sample after a flip, whose previous decision is
* already the new one, with the same point four samples later, when the new decisions have
* repeated. What is left depends on the decisions before the previous one.
let worst = 0
let k = 1
while k < 16
  let rise = abs(1e3 * (v(vr$&k)[640] - v(vr$&k)[940]))
  let fall = abs(1e3 * (v(vr$&k)[1140] - v(vr$&k)[1440]))
  let kick = 1e3 * (v(vr$&k)[1440] - v(vr$&k)[940])
  echo "taps: inn$&k rise $&rise fall $&fall mV, high against low decisions $&kick mV"
  let worst = max(worst, max(rise, fall))
  let k = k + 1
end
if flips lt 6
  let worst = 100
end
echo "inn_history_mv = $&worst"
.endc
.end
