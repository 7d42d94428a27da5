* bh_bootsw bootstrapped sampling switch

.subckt bh_bootsw VIN VHOLD TRK VDD VSS

* invert the track clock
XMinvn TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drive: XMdis and XCcomp
XMinvp TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drive: GATE discharge starts within 50 ps

* delay the bottom-plate release
* TRKBD falls slowly when a track starts, so BOTTOM stays on VSS until GATE has risen and XMin
* holds it. Left floating earlier, BOTTOM is pulled below VSS as BOOST charges GATE.
XMdly1n TRKD TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay: minimum, fast fall at the opening
XMdly1p TRKD TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay: rise matched to fall
XMdly2n TRKBD TRKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay: slow fall, XMbot off after GATE rises
XMdly2p TRKBD TRKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay: small, less kick on TRKBD above VDD at the track start
XCtrkbd TRKBD VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ delay: 53 fF holds TRKBD against the swing of BOTTOM

* sampling switch, bulk on VSS
XMsw VIN GATE VHOLD VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ Ron: 136 Ohm at ss_hot, VIN 1.2 V

* return the channel charge
XCcomp VHOLD TRKB sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53 $ pedestal: 14 fF on the rising TRKB splits the INN difference between ff_hot and ss_cold

* boost capacitor, top plate (capm) on BOOST
XCboost BOOST BOTTOM sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ boost: 14 x its load at ff_hot

* charge the boost capacitor to VDD in hold
XMtop VDD GATE BOOST BOOST sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharge: BOOST to VDD within the hold
XMbot BOTTOM TRKBD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hold: BOTTOM within 45 mV of VSS while GATE rises

* place the boost capacitor across gate and input in track
XMconn GATE PGATE BOOST BOOST sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise: GATE within 1 ns
XMin BOTTOM GATE VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise: BOTTOM follows VIN in 1 ns

* drive the gate of the connecting PMOS
XMpoff PGATE GATE BOOST BOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off: weak, loses to XMpon; long against leakage at 125 C
XMpon PGATE TRK BOTTOM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on: pulls PGATE to BOTTOM at the track start
XMpkeep PGATE GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keep: PGATE on BOTTOM above VDD less a threshold

* discharge the gate in hold
* The relief device is thick oxide because it holds the boosted gate, up to VIN + VDD, against
* VDD less its threshold.
XMrelief GATE VDD RELIEF VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ relief: 3.2 V across it at VIN 1.8 V, ff_hot
XMdis RELIEF TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fall: GATE below VIN within 0.2 ns

.ends bh_bootsw
