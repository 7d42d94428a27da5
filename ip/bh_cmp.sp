* bolsterhold flash comparator

.subckt bh_cmp INP INN CLK Q QB VDD VSS

* input pair and tail
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
* offset: WL 25 um2; W/L 8 for gm/Id; lvt for the 0.70 V input at ss_cold
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
* offset: matched to XM1
XM0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.42 ad=0.24 as=0.24 pd=2.26 ps=2.26
* gain: W/L 2 limits the pair current; W/L 1 took 5.8 ns at ss_cold, a switch gave 3.0 mV at tt

* Neutralise the drain overlap of each input device. Its drain falls by VDD in every decision
* while CLK rises by VDD, so one MIM unit to CLK cancels the overlap charge and the held VHOLD
* no longer moves with VDD. Both inputs carry one, so their kicks stay equal.
XCNP INP CLK sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
* neutralisation: one drawn unit (4.0 fF) against 14 um of overlap (about 4.1 fF)
XCNN INN CLK sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
* neutralisation: matched to XCNP

* cross-coupled latch
XM3 OUTN OUTP DP VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* offset: WL 2 um2, referred through the pair gain; larger costs power on OUTP and OUTN
XM4 OUTP OUTN DN VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* offset: matched to XM3
XM5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* offset: WL 2 um2
XM6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* offset: matched to XM5

* reset switches
XM7 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset: 45 ns low phase, minimum size
XM8 OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset: minimum size
XM9 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset: minimum size
XM10 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset: minimum size

* Buffer OUTP and OUTN before the latch. Loaded straight by the NAND inputs, they saw a load that
* followed the last decision (1.4 mV of hysteresis at ss_cold); the buffers start every decision
* in the same state.
XM19 OUTNB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* symmetry: equal load on OUTN in every decision, minimum size
XM20 OUTNB OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* symmetry: minimum size
XM21 OUTPB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* symmetry: matched to XM19
XM22 OUTPB OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* symmetry: matched to XM20
XM23 SETB OUTNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drive: one NAND input, minimum size
XM24 SETB OUTNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drive: minimum size
XM25 RESETB OUTPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drive: matched to XM23
XM26 RESETB OUTPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drive: matched to XM24

* NAND SR latch
XM11 Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* load: one encoder input and its wire, minimum size
XM12 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* load: minimum size
XM13 Q SETB SQ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* load: minimum size
XM14 SQ QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* load: minimum size
XM15 QB RESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* load: matched to XM11
XM16 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* load: matched to XM12
XM17 QB RESETB SQB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* load: matched to XM13
XM18 SQB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* load: matched to XM14

.ends bh_cmp
