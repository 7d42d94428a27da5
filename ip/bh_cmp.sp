* bolsterhold flash comparator

.subckt bh_cmp INP INN CLK Q QB VDD VSS

* Bias every comparator from its own long PMOS stack with the gate at VSS. It needs no start-up
* circuit, and it keeps VHOLD free of a shared bias line. NB settles within 1 % in 0.6 us after
* power-up at ss_cold.

* bias reference
XMR1 R1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current: six in series set 0.2 uA at tt, l 8 um is the longest bin
XMR2 R2 VSS R1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current: as XMR1
XMR3 R3 VSS R2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current: as XMR1
XMR4 R4 VSS R3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current: as XMR1
XMR5 R5 VSS R4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current: as XMR1
XMR6 NB VSS R5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current: as XMR1
XMB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror: long channel for matching and output resistance
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* mirror: six times XMB, 1.4 uA tail at tt

* Stack the cascode gate one diode above TAIL, so that the input drains sit about 0.15 V above
* TAIL and follow the input common mode from 0.70 to 1.25 V.
XMRC1 C1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current: three in series set about 0.4 uA, so VB follows a step within the track
XMRC2 C2 VSS C1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current: as XMRC1
XMRC3 VB VSS C2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current: as XMRC1

* Couple VB to TAIL so that the cascode gate moves with the input at once. Fed only by its bias
* current, VB lagged a large input step by hundreds of ns, the input drains moved and their Cgd
* dragged the held value by millivolts.
XCVB1 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
* bootstrap: 16 drawn units (XCVB1 to XCVB16), about 60 fF against about 40 fF on VB
XCVB2 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB3 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB4 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB5 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB6 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB7 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB8 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB9 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB10 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB11 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB12 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB13 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB14 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB15 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XCVB16 VB TAIL sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
XMD VB VB TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* headroom: regular VT and l 8 um put VB one VGS above TAIL, above the lvt cascode VGS

* input pair and cascodes
XM1 XP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
* offset: WL 25 um2; weak inversion for gm/Id and a low input capacitance; lvt for 0.70 V at ss_cold
XM2 XN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
* offset: matched to XM1
XMC1 OM VB XP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick: holds XP while the latch moves OM; lvt for headroom at 1.25 V
XMC2 OP VB XN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick: matched to XMC1

* Load each side with a PMOS in triode, gate at VSS. Its overdrive of about 0.8 V divides its
* threshold mismatch by about 20 at the input; diode loads of the same size gave 6.5 mV sigma.
XML1 OM VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* gain: about 400 kOhm for a gain of 6 to 8, tau 4-7 ns
XML2 OP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* gain: matched to XML1

* latch input pair and tail
XM0 LT CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* speed: 2.4 ns at 1 mV at ss_cold
XLP DP OP LT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* offset: WL 0.5 um2 behind the preamplifier gain; small to load OP lightly
XLN DN OM LT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* offset: matched to XLP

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
