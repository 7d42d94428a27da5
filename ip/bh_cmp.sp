* bolsterhold flash comparator

.subckt bh_cmp INP INN CLK NB Q QB VDD VSS

* Start the operating point with OP and OM near their level. The voltage coefficient of the
* res_xhigh_po model admits a false solution with OP near -1e9 V, which the flash_kick bench met
* at tt on comparator 1; the comparator then sat dead and every time point took 15 iterations.
.nodeset v(OP)=0.5 v(OM)=0.5

* Buffer each input with its own NMOS follower, so that the charge the input takes depends on
* its own level alone and not on the tap, the decision or the pair's steering. The followers sit
* in an isolated p-well tied to their sources, so their bulk charge follows the input as well.

* bias decoupling and the PMOS tail reference
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ decoupling: about 20 fF, holds NB through a decision
XMBP PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror: the geometry of the sinks and of the generator's XMNB units, 1.25 uA at tt
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ spread: WL 18 um2 holds the tail mismatch near 2 %; PB still follows NB at start-up
XCPB PB VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ decoupling: about 10 fF against the tail's swing

* input followers and their sinks
XMFP FP INP VDD FP sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ offset: WL 12 um2; bootstrapped, so its gate charge follows INP; larger ones bent the fine step
XMFN FN INN VDD FN sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ offset: matched to XMFP
XMSP FP NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ start-up: WL 2.25 um2 keeps NB light; 1.1 uA, overdrive 0.25 V against 0.3 V of headroom at ss_cold
XMSN FN NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ start-up: matched to XMSP

* preamplifier pair and tail
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail: the geometry of XMPB, so 1.25 uA at tt
XM1 OM FP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ offset: WL 12 um2 in weak inversion; lvt for the 1.25 V input at ss_cold
XM2 OP FN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ offset: matched to XM1

* Load each side with a 2 kOhm/sq poly resistor. It holds the gain of NMOS loads at half the
* current with a tenth of their capacitance, so the preamplifier settles no slower.
XRLM OM VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ gain: about 900 kOhm, OM at about 0.5 V with 0.55 uA
XRLP OP VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ gain: matched to XRLM

* clock inverter
XMCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drive: the latch tail and four reset gates
XMCKP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drive: rise matched to fall

* The preamplifier outputs sit about 0.25 V above VSS, so the latch takes them on PMOS gates.

* latch input pair and tail
XM0 LT CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ speed: 1 mV decided within 5 ns at ss_cold
XLP DP OP LT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset: WL 1 um2 behind the preamplifier gain of about 10; short to load OP lightly
XLN DN OM LT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset: matched to XLP

* cross-coupled latch
XM3 OUTN OUTP DP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ speed: lvt, with a regular pair the two thresholds exceed 1.62 V at ss_cold; WL 4 um2 for offset
XM4 OUTP OUTN DN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ speed: matched to XM3
XM5 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ speed: lvt, regenerates from 0.5 V at ss_cold
XM6 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ speed: matched to XM5

* reset switches
XM7 OUTN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset: 45 ns low phase, minimum size
XM8 OUTP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset: minimum size
XM9 DP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset: minimum size
XM10 DN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset: minimum size

* Invert OUTP and OUTN once before the NAND latch. Each output then sees one equal inverter in
* every decision, so the latch state adds no hysteresis.
XM19 SETB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ symmetry: equal load on OUTP, minimum size
XM20 SETB OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ symmetry: minimum size
XM21 RESETB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ symmetry: matched to XM19
XM22 RESETB OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ symmetry: matched to XM20

* NAND SR latch
XM11 Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load: one encoder input and its wire, minimum size
XM12 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load: minimum size
XM13 Q SETB SQ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load: minimum size
XM14 SQ QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load: minimum size
XM15 QB RESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load: matched to XM11
XM16 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load: matched to XM12
XM17 QB RESETB SQB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load: matched to XM13
XM18 SQB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load: matched to XM14

.ends bh_cmp
