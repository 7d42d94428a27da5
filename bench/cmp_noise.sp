bolsterhold comparator input noise and input capacitance, estimates from .noise and .ac

* supply and references
Vdd vdd 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src refh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src refl 50

* track clock, held high so that both inputs follow their sources
Vtrk trk_src 0 {vdd}
Rtrk trk_src trk_in 50
Xtrkbuf trk_in 0 0 vdd vdd ts sky130_fd_sc_hd__clkbuf_4
Cts ts 0 30f
* wire estimate: tap clock along the ladder, about 300 um
Xtrkinv ts 0 0 vdd vdd tsb sky130_fd_sc_hd__inv_1

* comparator clock low, the latch in reset as it is while the preamplifier settles
Vcmp cmp_src 0 0
Rcmp cmp_src cmp_in 50
Xcmpbuf cmp_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cclk clk 0 90f
* estimate: the other 14 comparator clock inputs (about 4 fF each) and 30 fF of spine

* INP source at tap 8, with the small-signal drive for .noise and .ac
Vinp inp_src 0 {vrefl + 0.5*(vrefh - vrefl)} ac 1
Rinp inp_src inp_rs 1k
XSN inp_rs ts inp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP inp_rs tsb inp inp_rs sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INP holds on its share of Csum, as INN does
XCINP inp 0 bh_ladder_share
CWINP inp 0 1f
* wire estimate: as each ladder tap

* Sense the current into the comparator input alone, for its capacitance.
Vsense inp inp_cmp 0

* ladder, tap 8 feeds INN
XLADDER refh refl ts vr1 vr2 vr3 vr4 vr5 vr6 vr7 vr8 vr9 vr10 vr11 vr12 vr13 vr14 vr15 vdd 0
+ bh_ladder

* comparator and its encoder load
Xbias nb vdd 0 bh_bias
XCMP inp_cmp vr8 clk nb q qb vdd 0 bh_cmp
Xloadq q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_1
Xloadqb qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* Take the preamplifier gain and the input capacitance at 1 MHz. The NAND latch has no defined
* operating point, but the preamplifier has one.
op
ac lin 1 1e6 1e6
let gain = mag(v(xcmp.op) - v(xcmp.om)) / mag(v(inp_cmp))
let cin = 1e15 * mag(imag(i(vsense))) / (2 * 3.14159265 * 1e6 * mag(v(inp_cmp)))
set gain = "$&gain"
echo "cmp_noise: preamplifier gain $gain at 1 MHz"
echo "input_cap_ff = $&cin"
destroy all

* The preamplifier pole limits its own noise band, so integrate the output noise far above it
* and refer it to the input through the low-frequency gain. Devices are silent in transient, so
* this figure is an estimate and not a measure; the latch noise, divided by the gain, is left out.
noise v(xcmp.op, xcmp.om) vinp dec 20 1k 10g
let noise_mv = 1000 * onoise_total / $gain
echo "cmp_noise: estimate from .noise, preamplifier output noise from 1 kHz to 10 GHz over its gain"
echo "noise_mv_rms = $&noise_mv"
.endc

.end
