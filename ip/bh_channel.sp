* bolsterhold channel top
* The five leaves and the kit standard cells are defined elsewhere: the deck includes the leaves
* (or signoff supplies them) and sky130_fd_sc_hd.spice.

.subckt bh_channel VIN VREFH VREFL CK_TRK CK_CMP TRK_EN C0 C1 C2 C3 F0 F1 F2 F3 F4 F5
+ B0 B1 B2 B3 CK_SEQ VDD VSS

* clock buffers
* clkbuf_4 drives the 15 comparator clocks and the ladder's tap switches
XCKCMP CK_CMP VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__clkbuf_4 $ drive: 15 comparator clocks and the spine, edges under 0.5 ns
XCKTRK CK_TRK VSS VSS VDD VDD TAPCLK sky130_fd_sc_hd__clkbuf_4 $ drive: 15 tap switches and the ladder's inverter
CCMPCLK CMPCLK VSS 30f
* wire estimate: clock spine along 15 comparators, about 300 um of met1/met2
CTAPCLK TAPCLK VSS 30f
* wire estimate: tap switch clock along the ladder, about 300 um

* track gating
XTRK CK_TRK TRK_EN VSS VSS VDD VDD TRK sky130_fd_sc_hd__and2_1 $ load: one bootstrap input, the smallest and2

* plate bits after the bridges
* buf_2 turns a bridge edge into a clean plate-driver input, the same cell for every bit
XBC0 C0 VSS VSS VDD VDD PC0 sky130_fd_sc_hd__buf_2
XBC1 C1 VSS VSS VDD VDD PC1 sky130_fd_sc_hd__buf_2
XBC2 C2 VSS VSS VDD VDD PC2 sky130_fd_sc_hd__buf_2
XBC3 C3 VSS VSS VDD VDD PC3 sky130_fd_sc_hd__buf_2
XBF0 F0 VSS VSS VDD VDD PF0 sky130_fd_sc_hd__buf_2
XBF1 F1 VSS VSS VDD VDD PF1 sky130_fd_sc_hd__buf_2
XBF2 F2 VSS VSS VDD VDD PF2 sky130_fd_sc_hd__buf_2
XBF3 F3 VSS VSS VDD VDD PF3 sky130_fd_sc_hd__buf_2
XBF4 F4 VSS VSS VDD VDD PF4 sky130_fd_sc_hd__buf_2
XBF5 F5 VSS VSS VDD VDD PF5 sky130_fd_sc_hd__buf_2

* front end
XSW VIN VHOLD TRK VDD VSS bh_bootsw
CVIN VIN VSS 20f
* wire estimate: input pin to the switch, about 200 um of met2
XHOLD VHOLD PC0 PC1 PC2 PC3 PF0 PF1 PF2 PF3 PF4 PF5 VREFH VDD VSS bh_hold
CVHOLD VHOLD VSS 15f
* wire estimate: VHOLD on met4 from the array to 15 comparator inputs, about 250 um

* comparator bias
XBIAS NB VDD VSS bh_bias

* ladder and flash
XLADDER VREFH VREFL TAPCLK VR1 VR2 VR3 VR4 VR5 VR6 VR7 VR8 VR9 VR10 VR11 VR12 VR13 VR14 VR15
+ VDD VSS bh_ladder
XCMP1 VHOLD VR1 CMPCLK NB Q1 QB1 VDD VSS bh_cmp
XCMP2 VHOLD VR2 CMPCLK NB Q2 QB2 VDD VSS bh_cmp
XCMP3 VHOLD VR3 CMPCLK NB Q3 QB3 VDD VSS bh_cmp
XCMP4 VHOLD VR4 CMPCLK NB Q4 QB4 VDD VSS bh_cmp
XCMP5 VHOLD VR5 CMPCLK NB Q5 QB5 VDD VSS bh_cmp
XCMP6 VHOLD VR6 CMPCLK NB Q6 QB6 VDD VSS bh_cmp
XCMP7 VHOLD VR7 CMPCLK NB Q7 QB7 VDD VSS bh_cmp
XCMP8 VHOLD VR8 CMPCLK NB Q8 QB8 VDD VSS bh_cmp
XCMP9 VHOLD VR9 CMPCLK NB Q9 QB9 VDD VSS bh_cmp
XCMP10 VHOLD VR10 CMPCLK NB Q10 QB10 VDD VSS bh_cmp
XCMP11 VHOLD VR11 CMPCLK NB Q11 QB11 VDD VSS bh_cmp
XCMP12 VHOLD VR12 CMPCLK NB Q12 QB12 VDD VSS bh_cmp
XCMP13 VHOLD VR13 CMPCLK NB Q13 QB13 VDD VSS bh_cmp
XCMP14 VHOLD VR14 CMPCLK NB Q14 QB14 VDD VSS bh_cmp
XCMP15 VHOLD VR15 CMPCLK NB Q15 QB15 VDD VSS bh_cmp

* encoder
XENC Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 E0 E1 E2 E3 VDD VSS bh_enc

* code buffers before the bridges
* buf_1 keeps the bridge and the sequencer load off the encoder's output stage
XBB0 E0 VSS VSS VDD VDD B0 sky130_fd_sc_hd__buf_1
XBB1 E1 VSS VSS VDD VDD B1 sky130_fd_sc_hd__buf_1
XBB2 E2 VSS VSS VDD VDD B2 sky130_fd_sc_hd__buf_1
XBB3 E3 VSS VSS VDD VDD B3 sky130_fd_sc_hd__buf_1

* sequencer clock
XCKSEQ CK_CMP VSS VSS VDD VDD CK_SEQ sky130_fd_sc_hd__inv_2 $ drive: the sequencer's clock tree input and bridge

.ends bh_channel
