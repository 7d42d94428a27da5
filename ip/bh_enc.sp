* bolsterhold thermometer encoder

* Mirror full adder. It gives both outputs inverted (SB, COB). Because a full adder is
* self-dual, feeding it inverted inputs gives true outputs, so the tree alternates polarity from
* level to level and needs inverters only where two polarities meet.
.subckt bh_enc_fa A B C SB COB VDD VSS

* carry, pull-down
XN1 NC1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width, the budget is 15 ns
XN2 NC1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width
XN3 COB C NC1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width
XN4 NC2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width
XN5 COB B NC2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width

* carry, pull-up
XP1 PC1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS for hole mobility
XP2 PC1 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS
XP3 COB C PC1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS
XP4 PC2 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS
XP5 COB B PC2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS

* sum, pull-down
XN6 NS1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width
XN7 NS1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width
XN8 NS1 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width
XN9 SB COB NS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width
XN10 NS2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width, three in series still settle in about 1 ns at ss_cold
XN11 NS3 B NS2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width
XN12 SB C NS3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width

* sum, pull-up
XP6 PS1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS
XP7 PS1 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS
XP8 PS1 C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS
XP9 SB COB PS1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS
XP10 PS2 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS
XP11 PS3 B PS2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS
XP12 SB C PS3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS

.ends bh_enc_fa

.subckt bh_enc_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power: minimum width
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* edges: twice the NMOS
.ends bh_enc_inv

.subckt bh_enc T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3 VDD VSS

* Count the ones rather than find the top of the run, so a single bubble moves the code by one.

* count in threes, outputs inverted
XFA1 T1 T2 T3 S1 C1 VDD VSS bh_enc_fa
XFA2 T4 T5 T6 S2 C2 VDD VSS bh_enc_fa
XFA3 T7 T8 T9 S3 C3 VDD VSS bh_enc_fa
XFA4 T10 T11 T12 S4 C4 VDD VSS bh_enc_fa
XFA5 T13 T14 T15 S5 C5 VDD VSS bh_enc_fa

* add the units, S6 and C6 true
XFA6 S1 S2 S3 S6 C6 VDD VSS bh_enc_fa
XIS6 S6 S6B VDD VSS bh_enc_inv
XFA7 S4 S5 S6B B0 C7 VDD VSS bh_enc_fa

* add the twos, S8 S9 C8 C9 true, B1B and C10 inverted
XIC6 C6 C6B VDD VSS bh_enc_inv
XFA8 C1 C2 C3 S8 C8 VDD VSS bh_enc_fa
XFA9 C4 C5 C6B S9 C9 VDD VSS bh_enc_fa
XFA10 S8 S9 C7 B1B C10B VDD VSS bh_enc_fa
XIB1 B1B B1 VDD VSS bh_enc_inv

* add the fours
XIC10 C10B C10 VDD VSS bh_enc_inv
XFA11 C8 C9 C10 B2B B3B VDD VSS bh_enc_fa
XIB2 B2B B2 VDD VSS bh_enc_inv
XIB3 B3B B3 VDD VSS bh_enc_inv

* inputs and outputs
CT1 T1 VSS 5f
* wire estimate: Q line from its comparator, about 50 um of met2
CT2 T2 VSS 5f
CT3 T3 VSS 5f
CT4 T4 VSS 5f
CT5 T5 VSS 5f
CT6 T6 VSS 5f
CT7 T7 VSS 5f
CT8 T8 VSS 5f
CT9 T9 VSS 5f
CT10 T10 VSS 5f
CT11 T11 VSS 5f
CT12 T12 VSS 5f
CT13 T13 VSS 5f
CT14 T14 VSS 5f
CT15 T15 VSS 5f
CB0 B0 VSS 3f
* wire estimate: code bit to its buffer, about 30 um
CB1 B1 VSS 3f
CB2 B2 VSS 3f
CB3 B3 VSS 3f

.ends bh_enc
