* bolsterhold reference ladder

* Every INN capacitor is built from the hold array's own drawn unit (1.27 x 1.27 um), so its ratio
* to Csum follows the kit's MIM edge term at every corner and both comparator inputs dip alike.
.subckt bh_ladder_octet TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
.ends bh_ladder_octet

* 58 units, one fifteenth of Csum
.subckt bh_ladder_share TOP BOT
XO1 TOP BOT bh_ladder_octet
XO2 TOP BOT bh_ladder_octet
XO3 TOP BOT bh_ladder_octet
XO4 TOP BOT bh_ladder_octet
XO5 TOP BOT bh_ladder_octet
XO6 TOP BOT bh_ladder_octet
XO7 TOP BOT bh_ladder_octet
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
.ends bh_ladder_share

* The PMOS well sits on the ladder side of the switch, so the PMOS has no body effect at the
* low taps and its well capacitance loads the ladder, not the sampled node.
.subckt bh_ladder_tap TAP VR TS TSB VSS
XMN TAP TS VR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* injection: minimum size, lvt for overdrive at 1.62 V
XMP TAP TSB VR TAP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* injection: cancels the NMOS charge at mid taps; l 0.35 um is the lvt minimum
XC VR VSS bh_ladder_share
CW VR VSS 1f
* wire estimate: tap to one comparator input, about 20 um
.ends bh_ladder_tap

.subckt bh_ladder VREFH VREFL TS VR1 VR2 VR3 VR4 VR5 VR6 VR7 VR8 VR9 VR10 VR11 VR12 VR13 VR14
+ VR15 VDD VSS

* resistor string
XR1 L1 VREFL VSS sky130_fd_pr__res_high_po w=1.41 l=4
* value: 1.2 kOhm, 17 uA; each INN must recover from the decisions within 0.05 mV in 40 ns
XR2 L2 L1 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR3 L3 L2 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR4 L4 L3 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR5 L5 L4 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR6 L6 L5 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR7 L7 L6 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR8 L8 L7 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR9 L9 L8 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR10 L10 L9 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR11 L11 L10 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR12 L12 L11 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR13 L13 L12 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR14 L14 L13 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR15 L15 L14 VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR16 VREFH L15 VSS sky130_fd_pr__res_high_po w=1.41 l=4

* inverted sample clock
XMIN TSB TS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drive: 15 PMOS gates and the wire
XMIP TSB TS VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* drive: twice the NMOS for equal edges
CTSB TSB VSS 30f
* wire estimate: inverted clock along the ladder, about 300 um

* tap switches and INN capacitors
XT1 L1 VR1 TS TSB VSS bh_ladder_tap
XT2 L2 VR2 TS TSB VSS bh_ladder_tap
XT3 L3 VR3 TS TSB VSS bh_ladder_tap
XT4 L4 VR4 TS TSB VSS bh_ladder_tap
XT5 L5 VR5 TS TSB VSS bh_ladder_tap
XT6 L6 VR6 TS TSB VSS bh_ladder_tap
XT7 L7 VR7 TS TSB VSS bh_ladder_tap
XT8 L8 VR8 TS TSB VSS bh_ladder_tap
XT9 L9 VR9 TS TSB VSS bh_ladder_tap
XT10 L10 VR10 TS TSB VSS bh_ladder_tap
XT11 L11 VR11 TS TSB VSS bh_ladder_tap
XT12 L12 VR12 TS TSB VSS bh_ladder_tap
XT13 L13 VR13 TS TSB VSS bh_ladder_tap
XT14 L14 VR14 TS TSB VSS bh_ladder_tap
XT15 L15 VR15 TS TSB VSS bh_ladder_tap

.ends bh_ladder
