bolsterhold flash kick: VHOLD during the decision against the code

* supply and references through 50 Ohm
Vsupply vdd 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src vrefh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src vrefl 50

* input: 8 steps of 40 mV across 0.75-1.03 V, mid-bin, one a sample, changing after each
* decision starts
Vin in_src 0 pwl(0 0.75 150n 0.75 151n 0.79 250n 0.79 251n 0.83 350n 0.83 351n 0.87 450n 0.87
+ 451n 0.91 550n 0.91 551n 0.95 650n 0.95 651n 0.99 750n 0.99 751n 1.03)
Rin in_src vin 1k

* clocks through 50 Ohm with 200 ps edges: track 0-40 ns, comparators rising at 50 ns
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

.control
set num_threads=1
save v(xch.vhold) v(b0) v(b1) v(b2) v(b3) v(refh_src) v(refl_src) v(vdd)
echo "flash_kick: 8 samples on the staircase, 0.9 us"
tran 0.25n 900n
linearize v(xch.vhold) v(b0) v(b1) v(b2) v(b3) v(refh_src) v(refl_src) v(vdd)

* Index k*400 is the start of sample k on the 0.25 ns grid: hold from 40 ns, CK_CMP rising at
* 50 ns, the next track at 100 ns.
let lsb = (v(refh_src)[0] - v(refl_src)[0]) / 16
let vlow = v(refl_src)[0]
let half = 0.5 * v(vdd)[0]
let kick_max = 0
let dip_max = -1e3
let dip_min = 1e3
let errors = 0
let k = 1
while k < 9
  let base = k * 400
  let held = v(xch.vhold)[base + 196]
  let window = v(xch.vhold)[base + 200, base + 398]
  let kick = 1000 * vecmax(abs(window - held))
  let dip = 1000 * (v(xch.vhold)[base + 208] - held)
  let code = (v(b0)[base + 360] gt half) + 2 * (v(b1)[base + 360] gt half)
  let code = code + 4 * (v(b2)[base + 360] gt half) + 8 * (v(b3)[base + 360] gt half)

  * count the ideal taps below the held value
  let nominal = floor((held - vlow) / lsb)
  let nominal = nominal * (nominal gt 0) * (nominal lt 16) + 15 * (nominal gt 15)
  if abs(code - nominal) gt 1
    let errors = errors + 1
  end
  if kick gt kick_max
    let kick_max = kick
  end
  if dip gt dip_max
    let dip_max = dip
  end
  if dip lt dip_min
    let dip_min = dip
  end
  echo "flash_kick: sample $&k held $&held V code $&code nominal $&nominal, dip $&dip mV at 2 ns, largest $&kick mV"
  let k = k + 1
end
let spread = dip_max - dip_min
echo "kick_max_mv = $&kick_max"
echo "kick_spread_mv = $&spread"
echo "code_errors = $&errors"
.endc

.end
