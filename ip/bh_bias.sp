* bolsterhold comparator bias

.subckt bh_bias NB VDD VSS

* The loop is a beta multiplier in weak inversion and sets a PTAT current. A copy of it feeds
* the diode MN4 with R2 across it, and the output keeps the copy less MN4's current, which is
* VGS4/R2 (CTAT), three times over, and XMP5 adds a share of the PTAT current. R2 stays outside the loop, so the loop keeps its gain of about 0.3.

* PMOS mirror
XMP1 G P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ headroom: lvt, one VSG in the loop at 1.62 V and -40 C
XMP2 P P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror: matched to XMP1
XMP3 NB P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output: three times XMP1
XMP4 G2 P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CTAT branch: matched to XMP1
XMP5 NB P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.48 ps=2.48 $ mix: 0.45 of the PTAT current, centres the spread over the corners

* beta multiplier
XMN1 G G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ratio: unit device, weak inversion
XMN2 P G S2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ ratio: eight units, n UT ln 8 across R1
XR1 S2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24 $ PTAT: about 24 kOhm, 3 uA at tt

* CTAT branch and output
XMN4 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mix: its copy is subtracted at NB
XR2 G2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ CTAT: about 400 kOhm, half the copy at tt
XMN5 NB G2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mix: three times XMN4
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=3 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ speed: 6 uA, so NB settles through 0.6 pF of mirror gates within the first sample; the geometry of the sinks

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
