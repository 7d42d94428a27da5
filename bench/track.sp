bolsterhold track: 40 ns settling, pedestal and bootstrap stress

* supply and references
Vdd vdd 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src vrefh 50
Vrefl refl_src 0 {vrefl}
Rrefl refl_src vrefl 50

* input through 1 kOhm: a 0.6 to 1.2 V step at the 40 ns track of sample 3, then levels for the
* pedestal (0.6, 0.76, 0.9, 1.04, 1.2 V) and the stress (0, 1.2, 1.8 V), each for two samples
.param vtop={min(1.8, vdd)}
Vin in_src 0 pwl(0 0.6 300n 0.6 300.2n 1.2 550n 1.2 550.2n 0.6 750n 0.6 750.2n 0.76
+ 950n 0.76 950.2n 0.9 1150n 0.9 1150.2n 1.04 1350n 1.04 1350.2n 1.2 1550n 1.2 1550.2n 0
+ 1750n 0 1750.2n 1.2 1950n 1.2 1950.2n {vtop})
Rin in_src vin 1k
Cin vin 0 20f
* wire estimate: input pin to the switch, about 200 um of met2

* track clock: 40 ns of every 100 ns, held high from 400 to 540 ns for the reference track, which
* ends on the same clock edge as a normal one. The 140 ns reference is over 25 time constants at
* every corner and short enough that the boost node's junction leakage at 125 C stays out of it.
Vcktrk cktrk_src 0 pulse(0 {vdd} 0 200p 200p 39.8n 100n)
Vlong long_src 0 pwl(0 0 400n 0 400.2n {vdd} 530n {vdd} 530.2n 0)
Rcktrk cktrk_src cktrk_a 50
Rlong long_src cktrk_b 50
Xckor cktrk_a cktrk_b 0 0 vdd vdd cktrk sky130_fd_sc_hd__or2_1

* converting: trk_en high, comparators in reset, plates parked
Rtrken vdd trken 50
Vlow low_src 0 0
Rlow low_src low 50
Xtrk cktrk trken 0 0 vdd vdd trk sky130_fd_sc_hd__and2_1
Xcktap cktrk 0 0 vdd vdd tapclk sky130_fd_sc_hd__clkbuf_4
Ctapclk tapclk 0 30f
* wire estimate: tap switch clock along the ladder, about 300 um
Xckcmp low 0 0 vdd vdd cmpclk sky130_fd_sc_hd__clkbuf_4
Ccmpclk cmpclk 0 30f
* wire estimate: clock spine along 15 comparators, about 300 um
Xbc0 low 0 0 vdd vdd pc0 sky130_fd_sc_hd__buf_2
Xbc1 low 0 0 vdd vdd pc1 sky130_fd_sc_hd__buf_2
Xbc2 low 0 0 vdd vdd pc2 sky130_fd_sc_hd__buf_2
Xbc3 low 0 0 vdd vdd pc3 sky130_fd_sc_hd__buf_2
Xbf0 low 0 0 vdd vdd pf0 sky130_fd_sc_hd__buf_2
Xbf1 low 0 0 vdd vdd pf1 sky130_fd_sc_hd__buf_2
Xbf2 low 0 0 vdd vdd pf2 sky130_fd_sc_hd__buf_2
Xbf3 low 0 0 vdd vdd pf3 sky130_fd_sc_hd__buf_2
Xbf4 low 0 0 vdd vdd pf4 sky130_fd_sc_hd__buf_2
Xbf5 low 0 0 vdd vdd pf5 sky130_fd_sc_hd__buf_2

* front end
Xsw vin vhold trk vdd 0 bh_bootsw
Xhold vhold pc0 pc1 pc2 pc3 pf0 pf1 pf2 pf3 pf4 pf5 vrefh vdd 0 bh_hold
Cvhold vhold 0 15f
* wire estimate: VHOLD on met4 to 15 comparator inputs, about 250 um

* ladder and the 15 comparator inputs
Xladder vrefh vrefl tapclk vr1 vr2 vr3 vr4 vr5 vr6 vr7 vr8 vr9 vr10 vr11 vr12 vr13 vr14 vr15
+ vdd 0 bh_ladder
Xbias nb vdd 0 bh_bias
Xcmp1 vhold vr1 cmpclk nb q1 qb1 vdd 0 bh_cmp
Xcmp2 vhold vr2 cmpclk nb q2 qb2 vdd 0 bh_cmp
Xcmp3 vhold vr3 cmpclk nb q3 qb3 vdd 0 bh_cmp
Xcmp4 vhold vr4 cmpclk nb q4 qb4 vdd 0 bh_cmp
Xcmp5 vhold vr5 cmpclk nb q5 qb5 vdd 0 bh_cmp
Xcmp6 vhold vr6 cmpclk nb q6 qb6 vdd 0 bh_cmp
Xcmp7 vhold vr7 cmpclk nb q7 qb7 vdd 0 bh_cmp
Xcmp8 vhold vr8 cmpclk nb q8 qb8 vdd 0 bh_cmp
Xcmp9 vhold vr9 cmpclk nb q9 qb9 vdd 0 bh_cmp
Xcmp10 vhold vr10 cmpclk nb q10 qb10 vdd 0 bh_cmp
Xcmp11 vhold vr11 cmpclk nb q11 qb11 vdd 0 bh_cmp
Xcmp12 vhold vr12 cmpclk nb q12 qb12 vdd 0 bh_cmp
Xcmp13 vhold vr13 cmpclk nb q13 qb13 vdd 0 bh_cmp
Xcmp14 vhold vr14 cmpclk nb q14 qb14 vdd 0 bh_cmp
Xcmp15 vhold vr15 cmpclk nb q15 qb15 vdd 0 bh_cmp

* Resolve the sub-millivolt figures: the default reltol of 1e-3 leaves about 1 mV of error on a
* 1 V node, which a plate or a held value then shows as a false offset. reltol 1e-4 with a voltage
* tolerance of 0.1 uV gave the pedestals within 50 uV of reltol 1e-5 in under half the time. KLU
* took the channel about a quarter faster than the default solver.
.option reltol=1e-4 vntol=1e-7
.option klu

.control
save v(vin) v(vhold) v(vdd) v(trk) v(cktrk)
+ v(xsw.gate) v(xsw.boost) v(xsw.bottom) v(xsw.pgate) v(xsw.trkb) v(xsw.trkd) v(xsw.trkbd)
+ v(xsw.relief)
+ v(vr1) v(vr8) v(vr15) v(xladder.l1) v(xladder.l8) v(xladder.l15)
* Let the step grow to 2 ns between edges
tran 1n 2150n 0 2n

echo "track: run done, measuring"

* settle: 40 ns track after the step against the long track, 8 ns after each opening
meas tran held_short find v(vhold) at=348n
meas tran held_long find v(vhold) at=548n
let settle = 1000 * abs(held_short - held_long)
echo "held_short_v = $&held_short"
echo "held_long_v = $&held_long"
echo "settle_error_mv = $&settle"

* pedestal against the source level
meas tran held060 find v(vhold) at=748n
meas tran held076 find v(vhold) at=948n
meas tran held090 find v(vhold) at=1148n
meas tran held104 find v(vhold) at=1348n
meas tran held120 find v(vhold) at=1548n
let ped060 = 1000 * (held060 - 0.6)
let ped076 = 1000 * (held076 - 0.76)
let ped090 = 1000 * (held090 - 0.9)
let ped104 = 1000 * (held104 - 1.04)
let ped120 = 1000 * (held120 - 1.2)
echo "pedestal_060_mv = $&ped060"
echo "pedestal_090_mv = $&ped090"
echo "pedestal_120_mv = $&ped120"
let pmax = max(max(ped060, ped090), ped120)
let pmin = min(min(ped060, ped090), ped120)
let pworst = max(abs(pmax), abs(pmin))
let pspread = pmax - pmin
echo "pedestal_mv = $&pworst"
echo "pedestal_spread_mv = $&pspread"

* INN pedestal of taps 1, 8 and 15 against the VHOLD pedestal at the tap's own level
meas tran inn1 find v(vr1) at=948n
meas tran tap1 find v(xladder.l1) at=948n
meas tran inn8 find v(vr8) at=1148n
meas tran tap8 find v(xladder.l8) at=1148n
meas tran inn15 find v(vr15) at=1348n
meas tran tap15 find v(xladder.l15) at=1348n
let diff1 = abs(1000 * (inn1 - tap1) - ped076)
let diff8 = abs(1000 * (inn8 - tap8) - ped090)
let diff15 = abs(1000 * (inn15 - tap15) - ped104)
let innworst = (diff1 + diff8 + abs(diff1 - diff8)) / 2
let innworst = (innworst + diff15 + abs(innworst - diff15)) / 2
echo "inn pedestal differences of taps 1, 8, 15: $&diff1 $&diff8 $&diff15 mV"
echo "inn_pedestal_diff_mv = $&innworst"

* boost ratio at VIN 0, where every load terminal sits at VSS
meas tran capboost find v(xsw.boost) at=1695n
meas tran capbottom find v(xsw.bottom) at=1695n
let capvolt = capboost - capbottom
meas tran gatevolt find v(xsw.gate) at=1635n
let ratio = gatevolt / (capvolt - gatevolt)
echo "boost_ratio = $&ratio"

* Stress is taken over the whole run after the operating point, which holds VIN at 0.6 to
* 1.2 V and then at 0, 1.2 and 1.8 V. Body bias is signed so that reverse bias is negative
* for both polarities.
let window = time gt 10n

* judge the 1.8 V devices against 1.98 V
let stress = 0
let vbsmin = 0
let pair1 = vecmax(window * abs(v(trk) - v(xsw.trkb)))
let pair2 = vecmax(window * abs(v(trk) - 0))
let pair3 = vecmax(window * abs(v(xsw.trkb) - 0))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * (0 - (v(xsw.trkb) + 0 - abs(v(xsw.trkb) - 0)) / 2))
echo "stress of XMinvn: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(trk) - v(xsw.trkb)))
let pair2 = vecmax(window * abs(v(trk) - v(vdd)))
let pair3 = vecmax(window * abs(v(xsw.trkb) - v(vdd)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * ((v(xsw.trkb) + v(vdd) + abs(v(xsw.trkb) - v(vdd))) / 2 - v(vdd)))
echo "stress of XMinvp: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.trkb) - v(xsw.trkd)))
let pair2 = vecmax(window * abs(v(xsw.trkb) - 0))
let pair3 = vecmax(window * abs(v(xsw.trkd) - 0))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * (0 - (v(xsw.trkd) + 0 - abs(v(xsw.trkd) - 0)) / 2))
echo "stress of XMdly1n: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.trkb) - v(xsw.trkd)))
let pair2 = vecmax(window * abs(v(xsw.trkb) - v(vdd)))
let pair3 = vecmax(window * abs(v(xsw.trkd) - v(vdd)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * ((v(xsw.trkd) + v(vdd) + abs(v(xsw.trkd) - v(vdd))) / 2 - v(vdd)))
echo "stress of XMdly1p: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.trkd) - v(xsw.trkbd)))
let pair2 = vecmax(window * abs(v(xsw.trkd) - 0))
let pair3 = vecmax(window * abs(v(xsw.trkbd) - 0))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * (0 - (v(xsw.trkbd) + 0 - abs(v(xsw.trkbd) - 0)) / 2))
echo "stress of XMdly2n: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.trkd) - v(xsw.trkbd)))
let pair2 = vecmax(window * abs(v(xsw.trkd) - v(vdd)))
let pair3 = vecmax(window * abs(v(xsw.trkbd) - v(vdd)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * ((v(xsw.trkbd) + v(vdd) + abs(v(xsw.trkbd) - v(vdd))) / 2 - v(vdd)))
echo "stress of XMdly2p: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.gate) - v(vin)))
let pair2 = vecmax(window * abs(v(xsw.gate) - v(vhold)))
let pair3 = vecmax(window * abs(v(vin) - v(vhold)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * (0 - (v(vin) + v(vhold) - abs(v(vin) - v(vhold))) / 2))
echo "stress of XMsw: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.gate) - v(vdd)))
let pair2 = vecmax(window * abs(v(xsw.gate) - v(xsw.boost)))
let pair3 = vecmax(window * abs(v(vdd) - v(xsw.boost)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * ((v(vdd) + v(xsw.boost) + abs(v(vdd) - v(xsw.boost))) / 2 - v(xsw.boost)))
echo "stress of XMtop: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.trkbd) - v(xsw.bottom)))
let pair2 = vecmax(window * abs(v(xsw.trkbd) - 0))
let pair3 = vecmax(window * abs(v(xsw.bottom) - 0))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * (0 - (v(xsw.bottom) + 0 - abs(v(xsw.bottom) - 0)) / 2))
echo "stress of XMbot: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.pgate) - v(xsw.gate)))
let pair2 = vecmax(window * abs(v(xsw.pgate) - v(xsw.boost)))
let pair3 = vecmax(window * abs(v(xsw.gate) - v(xsw.boost)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * ((v(xsw.gate) + v(xsw.boost) + abs(v(xsw.gate) - v(xsw.boost))) / 2 - v(xsw.boost)))
echo "stress of XMconn: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.gate) - v(xsw.bottom)))
let pair2 = vecmax(window * abs(v(xsw.gate) - v(vin)))
let pair3 = vecmax(window * abs(v(xsw.bottom) - v(vin)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * (0 - (v(xsw.bottom) + v(vin) - abs(v(xsw.bottom) - v(vin))) / 2))
echo "stress of XMin: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.gate) - v(xsw.pgate)))
let pair2 = vecmax(window * abs(v(xsw.gate) - v(xsw.boost)))
let pair3 = vecmax(window * abs(v(xsw.pgate) - v(xsw.boost)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * ((v(xsw.pgate) + v(xsw.boost) + abs(v(xsw.pgate) - v(xsw.boost))) / 2 - v(xsw.boost)))
echo "stress of XMpoff: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(trk) - v(xsw.pgate)))
let pair2 = vecmax(window * abs(v(trk) - v(xsw.bottom)))
let pair3 = vecmax(window * abs(v(xsw.pgate) - v(xsw.bottom)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * (0 - (v(xsw.pgate) + v(xsw.bottom) - abs(v(xsw.pgate) - v(xsw.bottom))) / 2))
echo "stress of XMpon: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.gate) - v(xsw.pgate)))
let pair2 = vecmax(window * abs(v(xsw.gate) - v(xsw.bottom)))
let pair3 = vecmax(window * abs(v(xsw.pgate) - v(xsw.bottom)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * (0 - (v(xsw.pgate) + v(xsw.bottom) - abs(v(xsw.pgate) - v(xsw.bottom))) / 2))
echo "stress of XMpkeep: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
let pair1 = vecmax(window * abs(v(xsw.trkb) - v(xsw.relief)))
let pair2 = vecmax(window * abs(v(xsw.trkb) - 0))
let pair3 = vecmax(window * abs(v(xsw.relief) - 0))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * (0 - (v(xsw.relief) + 0 - abs(v(xsw.relief) - 0)) / 2))
echo "stress of XMdis: $&device V, body $&body V"
let stress = (stress + device + abs(stress - device)) / 2
let vbsmin = (vbsmin + body - abs(vbsmin - body)) / 2
echo "stress_max_v = $&stress"
echo "vbs_min_v = $&vbsmin"

* judge the thick-oxide relief device against its own rating
* The kit rates nfet_g5v0d10v5 at 5 V on the gate and 10.5 V on the drain ("10.5V Vds, 5V Vgs
* N-type Fet", $PDK_ROOT/sky130A/libs.tech/xschem/sky130_fd_pr/README.md). The table gives no
* body rating, so its rows hold all three pairs and the body to the 5 V gate rating.
let hvstress = 0
let hvvbsmin = 0
let pair1 = vecmax(window * abs(v(vdd) - v(xsw.gate)))
let pair2 = vecmax(window * abs(v(vdd) - v(xsw.relief)))
let pair3 = vecmax(window * abs(v(xsw.gate) - v(xsw.relief)))
let device = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let device = (device + pair3 + abs(device - pair3)) / 2
let body = vecmin(window * (0 - (v(xsw.gate) + v(xsw.relief) - abs(v(xsw.gate) - v(xsw.relief))) / 2))
echo "stress of XMrelief: $&device V, body $&body V"
let hvstress = (hvstress + device + abs(hvstress - device)) / 2
let hvvbsmin = (hvvbsmin + body - abs(hvvbsmin - body)) / 2
echo "hv_stress_max_v = $&hvstress"
echo "hv_vbs_min_v = $&hvvbsmin"
.endc
.end
