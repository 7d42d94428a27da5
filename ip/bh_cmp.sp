* bolsterhold flash comparator

.subckt bh_cmp INP INN CLK NB Q QB VDD VSS

* Start the operating point with OP and OM near their level. The voltage coefficient of the
* res_xhigh_po model admits a false solution with OP near -1e9 V, which the flash_kick bench met
* at tt on comparator 1; the comparator then sat dead and every time point took 15 iterations.
.nodeset v(OP)=0.5 v(OM)=0.5

* Buffer each input with its own NMOS follower, so that the charge the input takes depends on
* its own level alone and not on the tap, the decision or the pair's steering. The followers sit
* in an isolated p-well tied to their sources, so their bulk charge follows the input as well.

* Take the PMOS reference and the sink bias from one small branch each. NB then carries one
* 4.5 um2 gate a comparator, and the sinks' overdrive is set here rather than by the generator.

* bias decoupling, the PMOS tail reference and the local sink bias
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ decoupling: about 20 fF, holds NB through a decision
XMBP PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror: width of the generator's XMNB units at twice their length, 0.66 uA at tt
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.35 l=3 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ mirror: sets XMT to 1.25 uA at tt; its mismatch sets the gain, not the offset
XCPB PB VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ decoupling: about 10 fF against the tail's swing
XMPS NS PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink bias: 0.23 uA into XMDS
XMDS NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sink bias: sets 1.04 uA in each sink, so NB carries no sink gate
XMDC VSS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decoupling: about 60 fF holds NS against the followers' swing through the sinks

* input followers and their sinks
XMFP FP INP VDD FP sky130_fd_pr__nfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=41.58 ps=41.58 $ offset: WL 30 um2, 1.41 mV; bootstrapped, so its gate charge follows INP
XMFN FN INN VDD FN sky130_fd_pr__nfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=41.58 ps=41.58 $ offset: matched to XMFP
XMSP FP NS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ offset: WL 15 um2, 1.23 mV of VT at 0.23 V overdrive, about 0.4 mV at the input; 1.04 uA
XMSN FN NS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ offset: matched to XMSP

* preamplifier pair and tail
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail: 1.25 uA at tt
XMT2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail: second unit of XMT
XM1 OM FP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ offset: WL 84 um2, 1.68 mV in weak inversion; lvt for the 1.25 V input at ss_cold
XM2 OP FN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ offset: matched to XM1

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

* Hang a dummy of half the latch pair's width on each preamplifier output, its channel on CLKB.
* CLKB falls as LT rises, so the dummy takes back part of the charge that the latch pair's
* channel puts on OP and OM at the edge and keeps them clear of TAIL at ff_hot. A full-width dummy
* overshoots there.
XLPD CLKB OP CLKB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick: half of XLP
XLND CLKB OM CLKB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick: matched to XLPD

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
