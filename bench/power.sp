bolsterhold power: converting at 10 MS/s with the input across the window

* supply, references and input through their source impedances
Vsupply vsrc 0 {vdd}
Rsupply vsrc vdd 0.5
Vrefh refh_src 0 {vrefh}
Rrefh refh_src vrefh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src vrefl 50

* input: a staircase across the window, one step a sample
Vin in_src 0 pwl(0 0.73 300n 0.73 301n 0.75 400n 0.75 401n 0.77 500n 0.77 501n 0.79 600n 0.79
+ 601n 0.81 700n 0.81 701n 0.83 800n 0.83 801n 0.85 900n 0.85 901n 0.87 1000n 0.87 1001n 0.89
+ 1100n 0.89 1101n 0.91 1200n 0.91 1201n 0.93 1300n 0.93 1301n 0.95 1400n 0.95 1401n 0.97
+ 1500n 0.97 1501n 0.99 1600n 0.99 1601n 1.01 1700n 1.01 1701n 1.03 1800n 1.03 1801n 1.05
+ 1900n 1.05 1901n 1.07)
Rin in_src vin 1k

* clocks through 50 Ohm with 200 ps edges
Vcktrk cktrk_src 0 pulse(0 {vdd} 0 200p 200p 39.8n 100n)
Rcktrk cktrk_src cktrk 50
Vckcmp ckcmp_src 0 pulse(0 {vdd} 50n 200p 200p 44.8n 100n)
Rckcmp ckcmp_src ckcmp 50

* converting: trk_en high, plates parked at VSS
Rtrken vdd trken 50
Vlow low_src 0 0
Rlow low_src low 50

Xch vin vrefh vrefl cktrk ckcmp trken low low low low low low low low low low
+ b0 b1 b2 b3 ckseq vdd 0 bh_channel
.include $ROOT/ip/bh_channel.sp

* KLU took the channel about a quarter faster than the default solver
.option klu

.control
save i(vsupply) i(vrefh) i(vrefl) v(vsrc) v(refh_src) v(refl_src) v(b0) v(b1) v(b2) v(b3)
* Keep the 0.1 ns grid of the code reads but let the step grow to 1 ns between edges: the step
* control still resolves every current pulse, and a 0.1 ns limit took four times as long.
tran 0.1n 2u 0 1n

* average over 16 samples after the first three
let pvdd = -v(vsrc) * i(vsupply)
let prefh = -v(refh_src) * i(vrefh)
let prefl = -v(refl_src) * i(vrefl)
meas tran avg_vdd avg pvdd from=400n to=2u
meas tran avg_refh avg prefh from=400n to=2u
meas tran avg_refl avg prefl from=400n to=2u
let vdd_uw = abs(avg_vdd) * 1e6
let vrefh_uw = abs(avg_refh) * 1e6
let vrefl_uw = abs(avg_refl) * 1e6
let total = vdd_uw + vrefh_uw + vrefl_uw
echo "vdd_uw = $&vdd_uw"
echo "vrefh_uw = $&vrefh_uw"
echo "vrefl_uw = $&vrefl_uw"
echo "total_uw = $&total"

* codes seen, one each sample at 90 ns
linearize v(b0) v(b1) v(b2) v(b3)
let k = 3
while k < 20
  let index = k * 1000 + 900
  let code = (v(b0)[index] gt 0.9) + 2 * (v(b1)[index] gt 0.9) + 4 * (v(b2)[index] gt 0.9) + 8 * (v(b3)[index] gt 0.9)
  echo "power: sample $&k code $&code"
  let k = k + 1
end
.endc
.end
