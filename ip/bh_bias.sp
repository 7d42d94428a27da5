* bolsterhold comparator bias

.subckt bh_bias NB VDD VSS

* The loop is a beta multiplier in weak inversion and sets a PTAT current. A copy of it feeds
* the diode MN4 with R2 across it, and the output keeps the copy less MN4's current, which is
* VGS4/R2 (CTAT), three times over, and XMP5 adds a share of the PTAT current. R2 stays outside the loop, so the loop keeps its gain of about 0.3.
* Both terms scale as 1/R, and res_high_po moves -15/+14 % with the ff and ss corners. MN4 is
* wide and short to sit in weak inversion, where VGS4 drops with the ff threshold and so takes
* part of the resistor corner back out of NB.

* PMOS mirror
XMP1 G P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ headroom: lvt, one VSG in the loop at 1.62 V and -40 C
XMP2 P P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror: matched to XMP1
XMP3 NB P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output: three times XMP1
XMP4 G2 P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CTAT branch: matched to XMP1
XMP5 NB P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mix: 0.75 of the PTAT current, centres ff_hot against ss_hot

* beta multiplier
XMN1 G G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ratio: unit device, weak inversion
XMN2 P G S2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ ratio: eight units, n UT ln 8 across R1
XR1 S2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24 $ PTAT: about 24 kOhm, 3 uA at tt

* CTAT branch and output
XMN4 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mix: weak inversion, so VGS4 follows the threshold and offsets the resistor corner
XR2 G2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ CTAT: about 400 kOhm, half the copy at tt
XMN5 NB G2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ mix: three times XMN4
XMNB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror: five units of the comparators' XMBP, so the ratio holds over the corners
XMNB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror: as XMNB1
XMNB3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror: as XMNB1
XMNB4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror: as XMNB1
XMNB5 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror: as XMNB1

* start-up
* SU is pulled up weakly and held near VSS by XMSD once G is up; until then XMSI pulls P down.
* XMSD is lvt and far stronger than the pull-up, so SU sits well clear of its threshold at every
* corner; a regular device there left SU near its threshold and the loop cycled.
XMSU1 SU1 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: lvt for 1.62 V at -40 C, four in series, about 0.5 uA
XMSU2 SU2 VSS SU1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU3 SU3 VSS SU2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSU4 SU VSS SU3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up: as XMSU1
XMSD SU G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ start-up: lvt, sinks tens of times the pull-up once the loop runs
XMSI P SU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up: lvt, pulls P down from VDD 1.1 V at ss_cold until G rises
.ends bh_bias
