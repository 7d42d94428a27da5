* bh_bootsw bootstrapped sampling switch

.subckt bh_bootsw VIN VHOLD TRK VDD VSS

* invert the track clock
XMinvn TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drive: fast kick, TRKB held against the kick capacitor
XMinvp TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drive: rise matched to fall

* delay the bottom-plate pull-down
* The delay is asymmetric: TRKBD falls at once when a track starts, so BOTTOM stays held while GATE
* rises, and rises slowly after the switch opens, so BOTTOM leaves VIN only after GATE has fallen.
XMdly1n TRKD TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay: slow fall of TRKD after the opening
XMdly1p TRKD TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay: fast rise at track start
XMdly2n TRKBD TRKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay: fast fall at track start
XMdly2p TRKBD TRKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay: slow rise, a soft turn-on of XMbot
XCtrkd TRKD VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ delay: 11 fF holds TRKD against coupling
XCtrkbd TRKBD VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ delay: 20 fF holds TRKBD against coupling from the long devices

* sampling switch, bulk on VSS
XMsw VIN GATE VHOLD VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Ron: 148 Ohm at ss_hot, VIN 1.2 V

* return the channel charge
XCcomp VHOLD TRKB sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27 $ pedestal: one hold unit on the rising TRKB returns about 2 mV of channel charge

* boost capacitor, top plate (capm) on BOOST
XCboost BOOST BOTTOM sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ boost: 15 x its load at VIN 0 (8 x at 14 um)
Cbottom BOTTOM VSS 12f $ wire estimate: met3 plate to substrate
Cwell BOOST VSS 6f $ wire estimate: floating n-well and route of BOOST

* charge the boost capacitor in hold
XMbot BOTTOM TRKBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold: BOTTOM at VSS while GATE rises
XMtop VDD GATE BOOST BOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ recharge: BOOST to VDD within the hold, slow enough for PGATE to follow

* connect the boost capacitor across gate and input in track
XMin BOTTOM GATE VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise: BOTTOM follows VIN in 1 ns

* latch in the floating domain between BOTTOM and BOOST
* GATE and PGATE form a cross-coupled pair between BOTTOM and BOOST, so no device sees more than
* the boost voltage. The kick capacitor flips it on both TRKB edges, because no node outside the
* domain can reach PGATE when VIN is high.
XMboost GATE PGATE BOOST BOOST sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rise: GATE within 1 ns
XMoff GATE PGATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall: GATE off within 0.2 ns, short crowbar through the boost capacitor
XMpup PGATE GATE BOOST BOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keep: minimum, loses to the kick
XMpkeep PGATE GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keep: minimum, loses to the kick
XCkick PGATE TRKB sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ kick: 53 fF, five times the PGATE load

.ends bh_bootsw
