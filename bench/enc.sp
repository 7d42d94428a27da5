bolsterhold encoder, every thermometer code and single bubbles

* supplies, the encoder on its own
Vdd vdd 0 {vdd}
Venc venc 0 {vdd}

* Each slot lasts 100 ns. A source drives an inv_1 that stands in for a comparator's NAND latch,
* so a source at VDD gives a 0 on its input. Slots: 0 15 0, 1 to 15 up, 8 7 8, six single
* bubbles, then 15 0 15 0.
* generated sources: python3 scripts/enc_slots.py prints the Vt lines below
Vt1 t1_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 300n {vdd} 300.2n 0 2800n 0
+ 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0 3000.2n {vdd})
Vt2 t2_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0 2300n 0
+ 2300.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0
+ 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0 3000.2n {vdd})
Vt3 t3_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 500n {vdd} 500.2n 0 2800n 0
+ 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0 3000.2n {vdd})
Vt4 t4_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 600n {vdd} 600.2n 0 2300n 0
+ 2300.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0
+ 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0 3000.2n {vdd})
Vt5 t5_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 700n {vdd} 700.2n 0 2100n 0
+ 2100.2n {vdd} 2200n {vdd} 2200.2n 0 2300n 0 2300.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0
+ 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0
+ 3000.2n {vdd})
Vt6 t6_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 800n {vdd} 800.2n 0 2300n 0
+ 2300.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0
+ 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0 3000.2n {vdd})
Vt7 t7_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 900n {vdd} 900.2n 0 2300n 0
+ 2300.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0
+ 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0 3000.2n {vdd})
Vt8 t8_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 1000n {vdd} 1000.2n 0 1900n 0
+ 1900.2n {vdd} 2000n {vdd} 2000.2n 0 2300n 0 2300.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0
+ 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0
+ 3000.2n {vdd})
Vt9 t9_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 1100n {vdd} 1100.2n 0 1800n 0
+ 1800.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0
+ 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0 3000.2n {vdd})
Vt10 t10_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 1200n {vdd} 1200.2n 0 1800n 0
+ 1800.2n {vdd} 2200n {vdd} 2200.2n 0 2300n 0 2300.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0
+ 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0
+ 3000.2n {vdd})
Vt11 t11_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 1300n {vdd} 1300.2n 0 1800n 0
+ 1800.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0
+ 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0 3000.2n {vdd})
Vt12 t12_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 1400n {vdd} 1400.2n 0 1800n 0
+ 1800.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0
+ 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0 3000.2n {vdd})
Vt13 t13_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 1500n {vdd} 1500.2n 0 1800n 0
+ 1800.2n {vdd} 2700n {vdd} 2700.2n 0 2800n 0 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0
+ 3000.2n {vdd})
Vt14 t14_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 1600n {vdd} 1600.2n 0 1800n 0
+ 1800.2n {vdd} 2400n {vdd} 2400.2n 0 2500n 0 2500.2n {vdd} 2600n {vdd} 2600.2n 0 2800n 0
+ 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0 3000.2n {vdd})
Vt15 t15_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 1700n {vdd} 1700.2n 0 1800n 0
+ 1800.2n {vdd} 2700n {vdd} 2700.2n 0 2800n 0 2800.2n {vdd} 2900n {vdd} 2900.2n 0 3000n 0
+ 3000.2n {vdd})

* stand-in latch outputs
Rt1 t1_src t1_in 50
Xdrv1 t1_in 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_1
Rt2 t2_src t2_in 50
Xdrv2 t2_in 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_1
Rt3 t3_src t3_in 50
Xdrv3 t3_in 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_1
Rt4 t4_src t4_in 50
Xdrv4 t4_in 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_1
Rt5 t5_src t5_in 50
Xdrv5 t5_in 0 0 vdd vdd t5 sky130_fd_sc_hd__inv_1
Rt6 t6_src t6_in 50
Xdrv6 t6_in 0 0 vdd vdd t6 sky130_fd_sc_hd__inv_1
Rt7 t7_src t7_in 50
Xdrv7 t7_in 0 0 vdd vdd t7 sky130_fd_sc_hd__inv_1
Rt8 t8_src t8_in 50
Xdrv8 t8_in 0 0 vdd vdd t8 sky130_fd_sc_hd__inv_1
Rt9 t9_src t9_in 50
Xdrv9 t9_in 0 0 vdd vdd t9 sky130_fd_sc_hd__inv_1
Rt10 t10_src t10_in 50
Xdrv10 t10_in 0 0 vdd vdd t10 sky130_fd_sc_hd__inv_1
Rt11 t11_src t11_in 50
Xdrv11 t11_in 0 0 vdd vdd t11 sky130_fd_sc_hd__inv_1
Rt12 t12_src t12_in 50
Xdrv12 t12_in 0 0 vdd vdd t12 sky130_fd_sc_hd__inv_1
Rt13 t13_src t13_in 50
Xdrv13 t13_in 0 0 vdd vdd t13 sky130_fd_sc_hd__inv_1
Rt14 t14_src t14_in 50
Xdrv14 t14_in 0 0 vdd vdd t14 sky130_fd_sc_hd__inv_1
Rt15 t15_src t15_in 50
Xdrv15 t15_in 0 0 vdd vdd t15 sky130_fd_sc_hd__inv_1

* encoder and its code buffers
XENC t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 venc 0 bh_enc
Xbuf0 b0 0 0 vdd vdd e0 sky130_fd_sc_hd__buf_1
Xbuf1 b1 0 0 vdd vdd e1 sky130_fd_sc_hd__buf_1
Xbuf2 b2 0 0 vdd vdd e2 sky130_fd_sc_hd__buf_1
Xbuf3 b3 0 0 vdd vdd e3 sky130_fd_sc_hd__buf_1
Ce0 e0 0 5f
Ce1 e1 0 5f
Ce2 e2 0 5f
Ce3 e3 0 5f
* estimate: the bridge inputs behind the buffers

.control
set num_threads=1
save v(vdd) v(b0) v(b1) v(b2) v(b3) i(venc)
echo "enc: 31 slots of 100 ns"
* Keep the 0.1 ns grid of the measures but let the step grow to 1 ns between edges: the step
* control still resolves every edge, and a 0.1 ns limit on the step took ten times as long.
tran 0.1n 3.1u 0 1n
linearize v(vdd) v(b0) v(b1) v(b2) v(b3) venc#branch

* expected code of every slot, and which slots carry a bubble
compose nominal values 0 15 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 8 7 8 8 8 3 12 1 14 15 0 15 0
compose bubble values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0

* Poison the figures first, so a run that stops short prints failing values.
let code_errors = 99
let bubble_errors = 99
let delay_ns = 999
let power_uw = 9999
let power_toggle_uw = 9999

let npoints = length(time)
if npoints ge 31000
  let vsup = v(vdd)[10]
  let tol = 0.1 * vsup
  let nper = 1000
  let nslots = length(nominal)
  let code_errors = 0
  let bubble_errors = 0
  let delay_ns = 0

  let k = 0
  while k lt nslots
    * read the code 95 ns into the slot
    let i0 = k * nper
    let iend = i0 + nper - 50
    let f0 = v(b0)[iend] gt (0.5 * vsup)
    let f1 = v(b1)[iend] gt (0.5 * vsup)
    let f2 = v(b2)[iend] gt (0.5 * vsup)
    let f3 = v(b3)[iend] gt (0.5 * vsup)
    let code = f0 + 2 * f1 + 4 * f2 + 8 * f3

    * Find the last point of the slot where a bit is away from its final rail. Times count from
    * the start of the source edge, so they include the stand-in inverter.
    let bad = (abs(v(b0)[i0,iend] - f0 * vsup) gt tol) + (abs(v(b1)[i0,iend] - f1 * vsup) gt tol)
    let bad = bad + (abs(v(b2)[i0,iend] - f2 * vsup) gt tol) + (abs(v(b3)[i0,iend] - f3 * vsup) gt tol)
    let valid = bad[length(bad) - 1] eq 0
    let last = vecmax((bad gt 0) * (vector(length(bad)) + 1))
    let settle = last * 0.1
    if k gt 0
      if settle gt delay_ns
        let delay_ns = settle
      end
    end

    * judge the code
    let expected = nominal[k]
    let miss = abs(code - expected)
    if bubble[k] gt 0
      if (miss gt 1) or (valid eq 0)
        let bubble_errors = bubble_errors + 1
      end
    else
      if (miss gt 0) or (valid eq 0)
        let code_errors = code_errors + 1
      end
    end
    echo "enc: slot $&k expected $&expected read $&code settled in $&settle ns"
    let k = k + 1
  end

  * average power over all slots, and over the last four (every bit toggles)
  let power_uw = -1e6 * vsup * mean(venc#branch)
  let power_toggle_uw = -1e6 * vsup * mean(venc#branch[27000, npoints - 1])
else
  echo "enc: transient stopped short, the figures are poisoned"
end

echo "code_errors = $&code_errors"
echo "bubble_errors = $&bubble_errors"
echo "delay_ns = $&delay_ns"
echo "power_uw = $&power_uw"
echo "power_toggle_uw = $&power_toggle_uw"
.endc

.end
