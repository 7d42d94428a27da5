bolsterhold flash trip points, all fifteen comparators searched together

* supply and references through their source impedances
Vdd vdd 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src refh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src refl 50

* track clock, high 0-40 ns, buffered as in the channel
Vtrk trk_src 0 pulse({vdd} 0 40n 200p 200p 59.8n 100n)
Rtrk trk_src trk_in 50
Xtrkbuf trk_in 0 0 vdd vdd ts sky130_fd_sc_hd__clkbuf_4
Cts ts 0 30f
* wire estimate: tap clock along the ladder, about 300 um
Xtrkinv ts 0 0 vdd vdd tsb sky130_fd_sc_hd__inv_2
Ctsb tsb 0 30f
* wire estimate: inverted clock to the fifteen input switches

* comparator clock, rising at 50 ns, buffered as in the channel
Vcmp cmp_src 0 pulse(0 {vdd} 50n 200p 200p 44.8n 100n)
Rcmp cmp_src cmp_in 50
Xcmpbuf cmp_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cclk clk 0 30f
* wire estimate: clock spine along 15 comparators, about 300 um

* one floating input per comparator
* Each INP sits on its own share of Csum, charged from a 1 kOhm source while TS is high and
* floating at the decision, so each comparator kicks its own input as it kicks VHOLD in the flash.
.subckt trip_input SRC INP TS TSB VSS
Rsrc SRC RS 1k
XSN RS TS INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP RS TSB INP RS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC INP VSS trip_share
CW INP VSS 1f
* wire estimate: as each ladder tap
.ends trip_input

* 58 drawn units, one fifteenth of Csum
.subckt trip_octet TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
.ends trip_octet
.subckt trip_share TOP BOT
XO1 TOP BOT trip_octet
XO2 TOP BOT trip_octet
XO3 TOP BOT trip_octet
XO4 TOP BOT trip_octet
XO5 TOP BOT trip_octet
XO6 TOP BOT trip_octet
XO7 TOP BOT trip_octet
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
.ends trip_share

* input sources at the nominal trips, moved by the search
.param lsb={(vrefh - vrefl) / 16}
V1 src1 0 {vrefl + 1*lsb}
V2 src2 0 {vrefl + 2*lsb}
V3 src3 0 {vrefl + 3*lsb}
V4 src4 0 {vrefl + 4*lsb}
V5 src5 0 {vrefl + 5*lsb}
V6 src6 0 {vrefl + 6*lsb}
V7 src7 0 {vrefl + 7*lsb}
V8 src8 0 {vrefl + 8*lsb}
V9 src9 0 {vrefl + 9*lsb}
V10 src10 0 {vrefl + 10*lsb}
V11 src11 0 {vrefl + 11*lsb}
V12 src12 0 {vrefl + 12*lsb}
V13 src13 0 {vrefl + 13*lsb}
V14 src14 0 {vrefl + 14*lsb}
V15 src15 0 {vrefl + 15*lsb}
XI1 src1 inp1 ts tsb 0 trip_input
XI2 src2 inp2 ts tsb 0 trip_input
XI3 src3 inp3 ts tsb 0 trip_input
XI4 src4 inp4 ts tsb 0 trip_input
XI5 src5 inp5 ts tsb 0 trip_input
XI6 src6 inp6 ts tsb 0 trip_input
XI7 src7 inp7 ts tsb 0 trip_input
XI8 src8 inp8 ts tsb 0 trip_input
XI9 src9 inp9 ts tsb 0 trip_input
XI10 src10 inp10 ts tsb 0 trip_input
XI11 src11 inp11 ts tsb 0 trip_input
XI12 src12 inp12 ts tsb 0 trip_input
XI13 src13 inp13 ts tsb 0 trip_input
XI14 src14 inp14 ts tsb 0 trip_input
XI15 src15 inp15 ts tsb 0 trip_input

* ladder and flash
XLADDER refh refl ts vr1 vr2 vr3 vr4 vr5 vr6 vr7 vr8 vr9 vr10 vr11 vr12 vr13 vr14 vr15 vdd 0
+ bh_ladder
Xbias nb vdd 0 bh_bias
XCMP1 inp1 vr1 clk nb q1 qb1 vdd 0 bh_cmp
XCMP2 inp2 vr2 clk nb q2 qb2 vdd 0 bh_cmp
XCMP3 inp3 vr3 clk nb q3 qb3 vdd 0 bh_cmp
XCMP4 inp4 vr4 clk nb q4 qb4 vdd 0 bh_cmp
XCMP5 inp5 vr5 clk nb q5 qb5 vdd 0 bh_cmp
XCMP6 inp6 vr6 clk nb q6 qb6 vdd 0 bh_cmp
XCMP7 inp7 vr7 clk nb q7 qb7 vdd 0 bh_cmp
XCMP8 inp8 vr8 clk nb q8 qb8 vdd 0 bh_cmp
XCMP9 inp9 vr9 clk nb q9 qb9 vdd 0 bh_cmp
XCMP10 inp10 vr10 clk nb q10 qb10 vdd 0 bh_cmp
XCMP11 inp11 vr11 clk nb q11 qb11 vdd 0 bh_cmp
XCMP12 inp12 vr12 clk nb q12 qb12 vdd 0 bh_cmp
XCMP13 inp13 vr13 clk nb q13 qb13 vdd 0 bh_cmp
XCMP14 inp14 vr14 clk nb q14 qb14 vdd 0 bh_cmp
XCMP15 inp15 vr15 clk nb q15 qb15 vdd 0 bh_cmp

* encoder as the load of the latches
XENC q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 b0 b1 b2 b3 vdd 0 bh_enc

* Start each operating point with the preamplifier outputs inside the rails. Without this
* every operating point fell back to gmin stepping, which took 1.4 s of each search step.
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

* KLU and a 5 ns step limit take about 40 percent off the search at tt and move no trip by
* more than 2 uV against the 1 ns limit.
.option klu

.control
set num_threads=1
save v(inp1) v(inp2) v(inp3) v(inp4) v(inp5) v(inp6) v(inp7) v(inp8) v(inp9) v(inp10)
+ v(inp11) v(inp12) v(inp13) v(inp14) v(inp15) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(src1) v(src2) v(src3) v(src4)
+ v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
+ v(vr1) v(vr8) v(vr15) v(xladder.l1) v(xladder.l8) v(xladder.l15)
echo "trip: binary search of all 15 inputs together, 8 steps over +-24 mV"

* search state, kept in the constant plot across runs
setplot const
let low = vector(15) * 0 - 24
let high = vector(15) * 0 + 24
let held_low = vector(15) * 0
let held_high = vector(15) * 0
let seen_low = vector(15) * 0
let seen_high = vector(15) * 0
let nominal = vector(15) * 0
let base = vector(15) * 0
let tap_settle = 0
let step = 0
let k = 0

repeat 8
  let const.step = const.step + 1

  * set every source to the middle of its bracket
  * Alter the sources rather than their parameters: alterparam needs a reset, which reloads
  * the circuit for 1.3 s a step.
  let const.k = 0
  while const.k < 15
    let index = const.k + 1
    let middle = (const.low[const.k] + const.high[const.k]) / 2
    if const.step gt 1
      let level = const.base[const.k] + middle * 1e-3
      alter v$&index dc = $&level
    end
    let const.k = const.k + 1
  end
  * A 1 ns TSTEP lets the step control resolve the decision edges; 0.1 ns took four times as long
  tran 1n 192n 0 5n
  linearize

  * read the second sample: held INP before CLK rises and Q late in the decision
  * The first sample starts from the operating point, so the second is the one whose taps have
  * recovered from a decision's kick as they must in the flash.
  let const.k = 0
  while const.k < 15
    let index = const.k + 1
    let middle = (const.low[const.k] + const.high[const.k]) / 2
    let held = 1000 * v(inp$&index)[149]
    let const.nominal[const.k] = 1000 * v(src$&index)[149] - middle
    if const.step eq 1
      let const.base[const.k] = v(src$&index)[149]
    end
    if v(q$&index)[190] gt 0.9
      let const.high[const.k] = middle
      let const.held_high[const.k] = held
      let const.seen_high[const.k] = 1
    else
      let const.low[const.k] = middle
      let const.held_low[const.k] = held
      let const.seen_low[const.k] = 1
    end
    let const.k = const.k + 1
  end

  * tap error 1 ns before the end of the second track, taps 1, 8 and 15
  let error1 = abs(v(vr1)[139] - v(xladder.l1)[139])
  let error8 = abs(v(vr8)[139] - v(xladder.l8)[139])
  let error15 = abs(v(vr15)[139] - v(xladder.l15)[139])
  let const.tap_settle = 1000 * max(max(error1, error8), error15)
  echo "trip: step $&const.step done"
  destroy all
end

* trip points midway between the last high and the last low decision
setplot const
let trip = (held_low + held_high) / 2
let unbracketed = 15 - 15 * mean(seen_low * seen_high)
echo "trip_unbracketed = $&unbracketed"
set suffix = _mv
let k = 0
while k < 15
  let index = k + 1
  let value = trip[k]
  if seen_low[k] * seen_high[k] gt 0
    echo t$&index$suffix = $&value
  else
    echo "trip: comparator $&index never changed its decision in +-24 mV"
  end
  let k = k + 1
end

* shift of the end trips against the middle ones
let shift = trip - nominal
let middle_shift = mean(shift[1,13])
let end_low = abs(shift[0] - middle_shift)
let end_high = abs(shift[14] - middle_shift)
let end_shift = max(end_low, end_high)
echo "t1_shift_mv = $&end_low"
echo "t15_shift_mv = $&end_high"
echo "end_shift_mv = $&end_shift"
echo "tap_settle_mv = $&tap_settle"
.endc

.end
