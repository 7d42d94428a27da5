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
XMFP FP INP VDD FP sky130_fd_pr__nfet_01v8_lvt w=26 l=1.5 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ offset: WL 39 um2, 1.24 mV; bootstrapped, so its gate charge follows INP
XMFN FN INN VDD FN sky130_fd_pr__nfet_01v8_lvt w=26 l=1.5 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ offset: matched to XMFP
XMSP FP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=6 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ offset: WL 13.5 um2, 1.29 mV of VT, about 0.87 mV at the input; 1.5 units, 1.65 uA
XMSN FN NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=6 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ offset: matched to XMSP

* preamplifier pair and tail
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail: two units of XMPB, 2.5 uA at tt
XMT2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail: second unit of XMT
XM1 OM FP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ offset: WL 112 um2, 1.46 mV in weak inversion; lvt for the 1.25 V input at ss_cold
XM2 OP FN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ offset: matched to XM1

* Load each side with a 2 kOhm/sq poly resistor at half the earlier value, so the tail runs
* twice the current at the same gain. res_high_po of the same value settles too slowly after a
* decision and leaves 2 mV of hysteresis.
XRLM OM VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=60 $ offset: WL 21 um2, about 1.2 mV at the input; 450 kOhm, OM near 0.6 V with 1.25 uA
XRLP OP VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=60 $ gain: matched to XRLM

* clock inverter
XMCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drive: the latch tail and four reset gates
XMCKP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drive: rise matched to fall

* The preamplifier outputs sit about 0.25 V above VSS, so the latch takes them on PMOS gates.

* latch input pair and tail
XM0 LT CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ offset: W/L 6 limits the latch overdrive at ff_hot; 1 mV decided in 4.3 ns at ss_cold
XLP DP OP LT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset: WL 1 um2, 15.4 mV behind the preamplifier gain of 7-9; short to load OP lightly
XLN DN OM LT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset: matched to XLP

* cross-coupled latch
XM3 OUTN OUTP DP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ offset: WL 8 um2, 5.45 mV at the latch; lvt, a regular pair stalls at ss_cold
XM4 OUTP OUTN DN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ speed: matched to XM3
XM5 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset: WL 2 um2, 5.46 mV at the latch; lvt, regenerates from 0.5 V at ss_cold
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
