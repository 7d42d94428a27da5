* bh_hold hold capacitor and injection arrays

* one drawn MIM unit, top plate (capm) on TOP
.subckt bh_hold_unit TOP BOT
XCunit TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27 $ unit: 4 fF, one size keeps every ratio
.ends bh_hold_unit

.subckt bh_hold_u8 TOP BOT
X0 TOP BOT bh_hold_unit
X1 TOP BOT bh_hold_unit
X2 TOP BOT bh_hold_unit
X3 TOP BOT bh_hold_unit
X4 TOP BOT bh_hold_unit
X5 TOP BOT bh_hold_unit
X6 TOP BOT bh_hold_unit
X7 TOP BOT bh_hold_unit
.ends bh_hold_u8

.subckt bh_hold_u64 TOP BOT
X0 TOP BOT bh_hold_u8
X1 TOP BOT bh_hold_u8
X2 TOP BOT bh_hold_u8
X3 TOP BOT bh_hold_u8
X4 TOP BOT bh_hold_u8
X5 TOP BOT bh_hold_u8
X6 TOP BOT bh_hold_u8
X7 TOP BOT bh_hold_u8
.ends bh_hold_u64

* plate driver
* The pull-up is an LVT PMOS with its n-well on VREFH because a standard PMOS has no overdrive from 1.06 V at ss_cold.
.subckt bh_hold_drive BIT PLATE VREFH VDD VSS wn=0.42 wp=0.84 wi=0.42
XMin BITB BIT VSS VSS sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58} $ inverter: sized with the bit
XMip BITB BIT VDD VDD sky130_fd_pr__pfet_01v8 w={2*wi} l=0.15 ad={wi*0.58} as={wi*0.58} pd={4*wi+0.58} ps={4*wi+0.58} $ inverter: rise matched to fall
XMdn PLATE BITB VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ pull-down: settle 0.05 mV in 40 ns
XMup PLATE BITB VREFH VREFH sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ pull-up: settle 0.05 mV in 40 ns at ss_cold
.ends bh_hold_drive

.subckt bh_hold VHOLD C0 C1 C2 C3 F0 F1 F2 F3 F4 F5 VREFH VDD VSS

* hold capacitor Ch, 416 units
* Ch sets Csum to about 820 units with the switch, comparator and wire capacitance on VHOLD, so
* the fine span stays above 3.6 LSB at the low cap corner. Resize it whenever the comparator's
* input capacitance changes.
Xch0 VHOLD VSS bh_hold_u64
Xch1 VHOLD VSS bh_hold_u64
Xch2 VHOLD VSS bh_hold_u64
Xch3 VHOLD VSS bh_hold_u64
Xch4 VHOLD VSS bh_hold_u64
Xch5 VHOLD VSS bh_hold_u64
Xch6 VHOLD VSS bh_hold_u8
Xch7 VHOLD VSS bh_hold_u8
Xch8 VHOLD VSS bh_hold_u8
Xch9 VHOLD VSS bh_hold_u8

* fine array, 1 to 32 units
Xf0_0 VHOLD PF0 bh_hold_unit
Xf1_0 VHOLD PF1 bh_hold_unit
Xf1_1 VHOLD PF1 bh_hold_unit
Xf2_0 VHOLD PF2 bh_hold_unit
Xf2_1 VHOLD PF2 bh_hold_unit
Xf2_2 VHOLD PF2 bh_hold_unit
Xf2_3 VHOLD PF2 bh_hold_unit
Xf3_0 VHOLD PF3 bh_hold_u8
Xf4_0 VHOLD PF4 bh_hold_u8
Xf4_1 VHOLD PF4 bh_hold_u8
Xf5_0 VHOLD PF5 bh_hold_u8
Xf5_1 VHOLD PF5 bh_hold_u8
Xf5_2 VHOLD PF5 bh_hold_u8
Xf5_3 VHOLD PF5 bh_hold_u8

* coarse array, 21 to 168 units
Xc0_0 VHOLD PC0 bh_hold_u8
Xc0_1 VHOLD PC0 bh_hold_u8
Xc0_2 VHOLD PC0 bh_hold_unit
Xc0_3 VHOLD PC0 bh_hold_unit
Xc0_4 VHOLD PC0 bh_hold_unit
Xc0_5 VHOLD PC0 bh_hold_unit
Xc0_6 VHOLD PC0 bh_hold_unit
Xc1_0 VHOLD PC1 bh_hold_u8
Xc1_1 VHOLD PC1 bh_hold_u8
Xc1_2 VHOLD PC1 bh_hold_u8
Xc1_3 VHOLD PC1 bh_hold_u8
Xc1_4 VHOLD PC1 bh_hold_u8
Xc1_5 VHOLD PC1 bh_hold_unit
Xc1_6 VHOLD PC1 bh_hold_unit
Xc2_0 VHOLD PC2 bh_hold_u64
Xc2_1 VHOLD PC2 bh_hold_u8
Xc2_2 VHOLD PC2 bh_hold_u8
Xc2_3 VHOLD PC2 bh_hold_unit
Xc2_4 VHOLD PC2 bh_hold_unit
Xc2_5 VHOLD PC2 bh_hold_unit
Xc2_6 VHOLD PC2 bh_hold_unit
Xc3_0 VHOLD PC3 bh_hold_u64
Xc3_1 VHOLD PC3 bh_hold_u64
Xc3_2 VHOLD PC3 bh_hold_u8
Xc3_3 VHOLD PC3 bh_hold_u8
Xc3_4 VHOLD PC3 bh_hold_u8
Xc3_5 VHOLD PC3 bh_hold_u8
Xc3_6 VHOLD PC3 bh_hold_u8

* plate drivers
* Size each pull-up with its bit's MIM. After a coarse move VHOLD drifts by up to 0.26 mV/ns for
* the next 40 ns at ss_cold (the comparator inputs relax), and the drift drives a current through
* each MIM that the driver's on-resistance turns into a plate error, so Ron times the MIM must
* stay under about 0.15 ns.
Xdf0 F0 PF0 VREFH VDD VSS bh_hold_drive wn=0.42 wp=0.84 wi=0.42 $ 1 unit: minimum, 0.01 mV at ss_cold
Xdf1 F1 PF1 VREFH VDD VSS bh_hold_drive wn=0.42 wp=0.84 wi=0.42 $ 2 units: minimum
Xdf2 F2 PF2 VREFH VDD VSS bh_hold_drive wn=0.42 wp=1.2 wi=0.42 $ 4 units: 77.0 fF of wire on PF2
Xdf3 F3 PF3 VREFH VDD VSS bh_hold_drive wn=0.42 wp=2 wi=0.42 $ 8 units: pull-up with the MIM
Xdf4 F4 PF4 VREFH VDD VSS bh_hold_drive wn=0.6 wp=4 wi=0.42 $ 16 units: pull-up with the MIM
Xdf5 F5 PF5 VREFH VDD VSS bh_hold_drive wn=1.2 wp=6 wi=0.42 $ 32 units: pull-down for a 0.03 mV fall at 0.42 um
Xdc0 C0 PC0 VREFH VDD VSS bh_hold_drive wn=3 wp=20 wi=0.84 $ 21 units: rises as the fine bits fall, so wider than its MIM asks
Xdc1 C1 PC1 VREFH VDD VSS bh_hold_drive wn=2 wp=24 wi=0.84 $ 42 units: pull-up with the MIM
Xdc2 C2 PC2 VREFH VDD VSS bh_hold_drive wn=4 wp=40 wi=1 $ 84 units: pull-up with the MIM
Xdc3 C3 PC3 VREFH VDD VSS bh_hold_drive wn=8 wp=80 wi=1.5 $ 168 units: pull-up with the MIM, 504.6 fF of wire

.ends bh_hold
