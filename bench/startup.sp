bolsterhold startup: sample 2 after VDD passes 90 percent against sample 12

* supply ramps from 0 while the clocks run
Vsupply vsrc 0 pwl(0 0 100n 0 1.1u {vdd})
Rsupply vsrc vdd 0.5

* references and input through their source impedances
Vrefh refh_src 0 {vrefh}
Rrefh refh_src vrefh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src vrefl 50
Vin in_src 0 0.9
Rin in_src vin 1k

* clocks through 50 Ohm with 200 ps edges
Vcktrk cktrk_src 0 pulse(0 {vdd} 0 200p 200p 39.8n 100n)
Rcktrk cktrk_src cktrk 50
Vckcmp ckcmp_src 0 pulse(0 {vdd} 50n 200p 200p 44.8n 100n)
Rckcmp ckcmp_src ckcmp 50

* converting: trk_en high with the supply, plates parked at VSS
Rtrken vdd trken 50
Vlow low_src 0 0
Rlow low_src low 50

Xch vin vrefh vrefl cktrk ckcmp trken low low low low low low low low low low
+ b0 b1 b2 b3 ckseq vdd 0 bh_channel
.include $ROOT/ip/bh_channel.sp

* Resolve the sub-millivolt figure without the cost of 1e-5 over a 2.5 us channel run. KLU took
* the channel about a quarter faster than the default solver.
.option reltol=1e-4
.option klu

.control
save v(vdd) v(xch.vhold)
* Let the step grow to 5 ns between edges
tran 1n 2.3u 0 5n

* find the samples after VDD passes 90 percent
let vfinal = v(vdd)[length(v(vdd)) - 1]
let threshold = 0.9 * vfinal
meas tran t90 when v(vdd)=$&threshold rise=1
if t90 lt 100n or t90 gt 1.2u
  echo "startup: VDD did not pass 90 percent inside the ramp"
  echo "settle_error_mv = 1000"
  quit 1
end
let start2 = (floor(t90 / 100n) + 2) * 100n
let at2 = start2 + 48n
let at12 = start2 + 10 * 100n + 48n
if at12 gt 2.29u
  echo "startup: sample 12 lies beyond the run"
  echo "settle_error_mv = 1000"
  quit 1
end
echo "startup: VDD passes 90 percent at $&t90 s, samples at $&at2 s and $&at12 s"

* held values 8 ns after the opening, before the comparators decide
meas tran held2 find v(xch.vhold) at=$&at2
meas tran held12 find v(xch.vhold) at=$&at12
if held2 lt 0.5 or held2 gt 1.3 or held12 lt 0.5 or held12 gt 1.3
  echo "startup: held values out of range"
  echo "settle_error_mv = 1000"
  quit 1
end
let error = abs(held2 - held12) * 1000
echo "held2_v = $&held2"
echo "held12_v = $&held12"
echo "settle_error_mv = $&error"
.endc
.end
