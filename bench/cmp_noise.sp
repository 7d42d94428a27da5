bolsterhold comparator input noise, an estimate from .noise

.param clklow=0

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

* Drive the comparator clock straight through 50 Ohm, so that the operating point can hold it at
* any level. It rises at 50 ns in the transient.
Vcmp cmp_src 0 pwl(0 {clklow} 50n {clklow} 50.2n {vdd})
Rcmp cmp_src clk 50
Cclk clk 0 240f
* estimate: the other 14 comparator clock inputs (about 15 fF each with two MIM units) and 30 fF of spine

* INP source at tap 8, with the small-signal drive for .noise
Vinp inp_src 0 {vrefl + 0.5*(vrefh - vrefl)} ac 1
Rinp inp_src inp_rs 1k
XSN inp_rs ts inp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP inp_rs tsb inp inp_rs sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INP holds on its share of Csum, as INN does
XCINP inp 0 bh_ladder_share
CWINP inp 0 1f
* wire estimate: as each ladder tap

* ladder, tap 8 feeds INN
XLADDER refh refl ts vr1 vr2 vr3 vr4 vr5 vr6 vr7 vr8 vr9 vr10 vr11 vr12 vr13 vr14 vr15 vdd 0
+ bh_ladder

* comparator and its encoder load
XCMP inp vr8 clk q qb vdd 0 bh_cmp
Xloadq q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_1
Xloadqb qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* Measure the integration time, from CLK to the first input drain at VDD/2, in one decision.
echo "cmp_noise: integration time at tap 8"
save v(clk) v(xcmp.dp) v(xcmp.dn) v(vdd)
tran 10p 94n 45n
let half = 0.5 * v(vdd)[0]
let vsupply = v(vdd)[0]
set vsupply = "$&vsupply"
meas tran t_clk when v(clk)=half rise=1
meas tran t_dp when v(xcmp.dp)=half fall=1
meas tran t_dn when v(xcmp.dn)=half fall=1
let t_int = t_dp - t_clk
if (t_dn - t_clk) lt t_int
  let t_int = t_dn - t_clk
end
let fmax = 1 / (2 * t_int)
set fmax = "$&fmax"
let t_int_ns = 1e9 * t_int
echo "cmp_noise: integration $&t_int_ns ns, noise bandwidth $fmax Hz"
set t_int_ns = "$&t_int_ns"
destroy all

* Search the CLK level at which the tail conducts and the reset devices hold DP and DN at VDD/2,
* so the pair sits in saturation as it does while it integrates. The density at DP and DN is
* referred to INP and summed up to 1/(2 t_int), the bandwidth of an integration over t_int. The
* reset devices add load noise that the decision does not have, so the figure errs high.
* Devices are silent in transient, so this figure is an estimate and not a measure.
let clk_low = 0.4
let clk_high = $vsupply
repeat 12
  let clkmid = (clk_low + clk_high) / 2
  alterparam clklow = $&clkmid
  reset
  op
  if v(xcmp.dp) gt (0.5 * $vsupply)
    let clk_low = clkmid
  else
    let clk_high = clkmid
  end
end
echo "cmp_noise: CLK held at $&clkmid V"
let vdp = v(xcmp.dp)
let vtail = v(xcmp.tail)
let vop = v(xcmp.outp)
let von = v(xcmp.outn)
echo "cmp_noise: operating point DP $&vdp V, TAIL $&vtail V, OUTP $&vop V, OUTN $&von V"
noise v(xcmp.dp, xcmp.dn) vinp dec 20 1k $fmax
let noise_mv = 1000 * inoise_total
echo "cmp_noise: estimate from .noise, integrated from 1 kHz to 1/(2 t_int)"
echo "noise_mv_rms = $&noise_mv"
echo "integration_ns = $t_int_ns"
.endc

.end
