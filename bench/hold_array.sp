bolsterhold hold_array: fine and coarse steps of bh_hold against the rest of VHOLD

* supply and references
Vdd vdd 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src vrefh 50
Vrefl vrefl 0 {vrefl}

* rest of VHOLD at tt: switch, 15 follower inputs and wire, sized so the fine step
* equals that of the whole channel in the plate bench (1.27 against 1.28 mV at tt)
Cext vhold 0 0.1p
* Give the floating hold node a DC level. Its 4 ms time constant leaves the 100 ns steps untouched.
Vmid mid 0 0.74
Rbleed mid vhold 1G

* plate bits through 50 Ohm and the kit buffers of the channel
* 100 ns: F = 63; 200 ns: F = 0, C = 1; 300 ns: C = 14; 400 ns: C = 0
Vf f_src 0 pwl(0 0 99.9n 0 100.1n {vdd} 199.9n {vdd} 200.1n 0)
Vc c_src 0 pwl(0 0 199.9n 0 200.1n {vdd} 299.9n {vdd} 300.1n 0)
Vchigh chigh_src 0 pwl(0 0 299.9n 0 300.1n {vdd} 399.9n {vdd} 400.1n 0)
Rf f_src fbit 50
Rc c_src cbit 50
Rchigh chigh_src chighbit 50
Xbf0 fbit 0 0 vdd vdd f0 sky130_fd_sc_hd__buf_2
Xbf1 fbit 0 0 vdd vdd f1 sky130_fd_sc_hd__buf_2
Xbf2 fbit 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2
Xbf3 fbit 0 0 vdd vdd f3 sky130_fd_sc_hd__buf_2
Xbf4 fbit 0 0 vdd vdd f4 sky130_fd_sc_hd__buf_2
Xbf5 fbit 0 0 vdd vdd f5 sky130_fd_sc_hd__buf_2
Xbc0 cbit 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
Xbc1 chighbit 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
Xbc2 chighbit 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
Xbc3 chighbit 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2

Xhold vhold c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 vrefh vdd 0 bh_hold

* Resolve the sub-millivolt steps: the default reltol leaves about 1 mV of error on VHOLD.
.option reltol=1e-5

.control
save v(vhold) v(refh_src) v(vrefl) v(vrefh) v(xhold.pf0) v(xhold.pf1) v(xhold.pf2)
+ v(xhold.pf3) v(xhold.pf4) v(xhold.pf5) v(xhold.pc0) v(xhold.pc1) v(xhold.pc2) v(xhold.pc3)
tran 0.5n 500n
echo "hold_array: run done, measuring"
meas tran held0 find v(vhold) at=95n
meas tran held63 find v(vhold) at=195n
meas tran heldc0 find v(vhold) at=295n
meas tran refh find v(refh_src) at=295n
meas tran refl find v(vrefl) at=295n
let lsb = (refh - refl) / 16
let finestep = 1000 * (held63 - held0) / 63
let finespan = (held63 - held0) / lsb
let coarsestep = (heldc0 - held0) / lsb
let ratio = 63 * (heldc0 - held0) / (held63 - held0)
echo "fine_step_mv = $&finestep"
echo "fine_span_lsb = $&finespan"
echo "coarse_step_lsb = $&coarsestep"
echo "coarse_to_fine = $&ratio"

* plates 40 ns after each move, against VREFH after a rise and VSS after a fall
let worst = 0
meas tran rail140 find v(vrefh) at=140n
meas tran rail240 find v(vrefh) at=240n
meas tran rail340 find v(vrefh) at=340n
foreach plate pf0 pf1 pf2 pf3 pf4 pf5
  meas tran up find v(xhold.$plate) at=140n
  meas tran down find v(xhold.$plate) at=240n
  let error = 1000 * max(abs(rail140 - up), abs(down))
  echo "plate $plate: $&error mV, at $&up V after the rise and $&down V after the fall"
  if error > worst
    let worst = error
  end
end
meas tran up find v(xhold.pc0) at=240n
meas tran down find v(xhold.pc0) at=340n
let error = 1000 * max(abs(rail240 - up), abs(down))
echo "plate pc0: $&error mV, at $&up V after the rise and $&down V after the fall"
if error > worst
  let worst = error
end
foreach plate pc1 pc2 pc3
  meas tran up find v(xhold.$plate) at=340n
  meas tran down find v(xhold.$plate) at=440n
  let error = 1000 * max(abs(rail340 - up), abs(down))
  echo "plate $plate: $&error mV, at $&up V after the rise and $&down V after the fall"
  if error > worst
    let worst = error
  end
end
echo "plate_settle_mv = $&worst"
.endc
.end
