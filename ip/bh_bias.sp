* bolsterhold comparator bias

.subckt bh_bias NB VDD VSS

* The loop is a beta multiplier in weak inversion and sets a PTAT current. A copy of it biases
* MNA, and the follower MNB holds VGS of MNA across R2, so MNB carries VGS/R2 (CTAT) with no
* current subtracted. The PMOS diode MPC mirrors that current into NB about 3.7 times over, and
* XMP5 adds a share of the PTAT current. Both terms scale as 1/R, and res_high_po moves -15/+14 %
* with the ff and ss corners. MNA is a narrow minimum-length lvt device in weak inversion, whose
* VGS moves about 1.3 times between ss and ff at 125 C, so VGS/R2 takes most of the resistor corner
* back out of NB. A regular 4/1 um MNA moved only 1.07 times and left the tails 16 % off.

* PMOS mirror
XMP1 G P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=2.8 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ headroom: lvt, one VSG in the loop at 1.62 V and -40 C; short, so P settles within a sample
XMP2 P P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=2.8 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ mirror: matched to XMP1
XMP4 B P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ CTAT branch: 0.6 of the PTAT current
XMP5 NB P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2.8 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ mix: half the PTAT current, 12 % of NB, balances ss_cold against ff_hot

* beta multiplier
XMN1 G G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ratio: unit device, weak inversion
XMN2 D2 G S2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ ratio: eight units, n UT ln 8 across R1
XMNC P G D2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ supply: keeps the drain of XMN2 off P, so P follows VDD
XR1 S2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=74 $ PTAT: about 74 kOhm, 0.9 uA at tt

* CTAT branch
XMNA B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ corner: short and narrow, so its threshold follows the process and offsets the resistor corner
XMNB C B A VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ headroom: lvt, wide and short, B stays below VDD less one VSD at ss_cold
XR2 A VSS VSS sky130_fd_pr__res_high_po w=0.35 l=595 $ CTAT: about 590 kOhm, 0.9 uA at tt
XCB B VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ stability: about 50 fF makes B the dominant pole of the MNA-MNB loop
XMPC C C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ headroom: lvt, C stays above A at ss_cold
XMP6 NB C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ mix: 3.7 times the CTAT current at tt, 88 % of NB

* output diodes
XMNB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror: three units of the comparators' XMBP, so the ratio holds over the corners
XMNB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror: as XMNB1
XMNB3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror: as XMNB1

* start-up
* SU is pulled up by a chain of twelve long lvt devices and pulled down by XMSD, one unit of the
* NB mirror; while SU is high, XMSI pulls P down and XMSP precharges NB. A release by that
* current balance alone cannot serve every corner, because the chain's current grows with VDD
* and the fast process far more than a mirror unit: a chain strong enough to carry NB near its
* level at ss_cold left SU at 0.39 V with fast transistors, 1.98 V and high resistors, and the
* start-up then cycled against the loop. The inverter XMSN-XMSM adds hysteresis instead: while
* SU is above its threshold, XMSW bypasses half of the chain, and once XMSD has taken SU below
* it, the whole chain runs at half the current and SU sits below 50 mV. XCSU carries a fast VDD
* ramp onto SU, so the bypass is on from power-up. NB's MIM capacitor is sized between two
* limits: 1 pF slowed NB after the release, so the tails were 4.9 % short at sample 2 at ss_hot,
* and 0.25 pF let the supply step through to the tails (bias_loop_settle 81 ns at ss_hot).
XMSU1 SU1 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: lvt for 1.62 V at -40 C, 0.24 uA at tt with all twelve, twice that bypassed
XMSU2 SU2 VSS SU1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU3 SU3 VSS SU2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU4 SU4 VSS SU3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU5 SU5 VSS SU4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU6 SU6 VSS SU5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU7 SU7 VSS SU6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU8 SU8 VSS SU7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU9 SU9 VSS SU8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU10 SU10 VSS SU9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU11 SU11 VSS SU10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU12 SU VSS SU11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSW SU6 SUB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ hysteresis: bypasses XMSU1 to XMSU6 while SUB is low
XMSN SUB SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hysteresis: threshold about 0.38 VDD at tt, 0.69 V at 1.8 V
XMSM SUB SU VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hysteresis: same size as XMSN
XCSU SU VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ power-up: about 34 fF, so SU follows a fast VDD ramp; without it the chain alone raised SU too late at ff_hot_rc_high
XMSD SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ start-up: a unit of the NB mirror, releases SU once NB sinks more than the pull-up
XMSI P SU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ start-up: lvt, pulls P down from VDD 1.1 V at ss_cold until G rises
XMSP VDD SU NB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up: precharges NB until XMSD takes SU down; wide, so NB is near its level by then
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ decoupling: about 0.4 pF, see above
.ends bh_bias
