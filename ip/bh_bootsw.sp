* bh_bootsw bootstrapped sampling switch

.subckt bh_bootsw VIN VHOLD TRK VDD VSS

* Every device but XMsw and XMin is thick oxide. At ff_hot VDD is 1.98 V, the stress limit of a
* 1.8 V device, so a 1.8 V device between a clocked node and a rail is overstressed by 20-80 mV
* at each edge.

* invert the track clock
XMinvn TRKB TRK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drive: XMdis and XMdly1
XMinvp TRKB TRK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ drive: TRKB 0.24 ns after TRK at ff_hot

* delay the bottom-plate release
* TRKBD falls slowly when a track starts, so BOTTOM stays on VSS until GATE has risen and XMin
* holds it. Left floating earlier, BOTTOM is pulled below VSS as BOOST charges GATE.
XMdly1n TRKD TRKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay: minimum, fast fall at the opening
XMdly1p TRKD TRKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay: rise matched to fall
XMdly2n TRKBD TRKD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay: slow fall, XMbot off after GATE rises
XMdly2p TRKBD TRKD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay: small, less kick on TRKBD above VDD at the track start
XCtrkbd TRKBD VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ delay: 53 fF holds TRKBD against the swing of BOTTOM

* sampling switch, bulk on VSS
XMsw VIN GATE VHOLD VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ Ron: 143 Ohm at ss_hot, VIN 1.2 V

* return the channel charge
* TRKBD rises 0.6 ns after the switch has opened, so all of XCcomp's charge reaches VHOLD at
* every input. XCfeed adds gate feedthrough that grows with VIN, to cancel the channel charge
* that the body effect takes away at a higher VIN.
XCcomp VHOLD TRKBD sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ pedestal: splits the INN difference between ff_hot and ss_cold
XCfeed GATE VHOLD sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ spread: 0.42 mV at ss_cold, 0.16 mV at ff_hot

* boost capacitor, top plate (capm) on BOOST
XCboost BOOST BOTTOM sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ boost: Ron 143 Ohm at ss_hot, 163 Ohm at 18 x 18 um

* charge the boost capacitor to VDD in hold
XMtop VDD GATE BOOST BOOST sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ recharge: BOOST to VDD within the hold
XMbot BOTTOM TRKBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ hold: BOTTOM within 70 mV of VSS while GATE rises; wider drains the boost capacitor

* place the boost capacitor across gate and input in track
XMconn GATE PGATE BOOST BOOST sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rise: GATE within 20 mV in 5.5 ns at ff_hot
XMin BOTTOM GATE VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise: BOTTOM follows VIN in 1 ns

* drive the gate of the connecting PMOS
XMpoff PGATE GATE BOOST BOOST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off: weak, loses to XMpon
XMpon PGATE TRK BOTTOM VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on: pulls PGATE to BOTTOM at the track start
XMpkeep PGATE GATE BOTTOM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keep: PGATE on BOTTOM above VDD less a threshold

* discharge the gate in hold
* The relief device is thick oxide because it holds the boosted gate, up to VIN + VDD, against
* VDD less its threshold.
XMrelief GATE VDD RELIEF VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ relief: 2.9 V across it at VIN 1.8 V, ff_hot
XMdis RELIEF TRKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ fall: the switch opens 0.19 ns after TRKB at ff_hot

.ends bh_bootsw
