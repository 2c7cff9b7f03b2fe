* GATES
.subckt decoder_inv A Y VDD VSS wp=0.84 wn=0.42 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
.ends decoder_inv

.subckt decoder_nand2 A B Y VDD VSS wp=0.84 wn=0.84
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
.ends decoder_nand2

.subckt decoder_nand3 A B C Y VDD VSS wp=0.84 wn=1.26
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
.ends decoder_nand3

* DRIVER
* Sized for 32 stack or access gates and 15 fF of wire on one wordline
.subckt decoder_driver A B EN WL VDD VSS
XNAND A B EN WLN VDD VSS decoder_nand3 wp=0.84 wn=1.26
XP WL WLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XN WL WLN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
.ends decoder_driver

* PREDECODE
* Two address bits to four one-hot lines, each line loading four drivers
.subckt decoder_predecode A0 A1 P0 P1 P2 P3 VDD VSS
XI0 A0 A0B VDD VSS decoder_inv
XI1 A1 A1B VDD VSS decoder_inv
XN0 A0B A1B PN0 VDD VSS decoder_nand2
XD0 PN0 P0 VDD VSS decoder_inv wp=1.68 wn=0.84
XN1 A0 A1B PN1 VDD VSS decoder_nand2
XD1 PN1 P1 VDD VSS decoder_inv wp=1.68 wn=0.84
XN2 A0B A1 PN2 VDD VSS decoder_nand2
XD2 PN2 P2 VDD VSS decoder_inv wp=1.68 wn=0.84
XN3 A0 A1 PN3 VDD VSS decoder_nand2
XD3 PN3 P3 VDD VSS decoder_inv wp=1.68 wn=0.84
.ends decoder_predecode

* ROW DECODER
.subckt decoder_rows A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
XLOW A0 A1 L0 L1 L2 L3 VDD VSS decoder_predecode
XHIGH A2 A3 H0 H1 H2 H3 VDD VSS decoder_predecode
XR0 L0 H0 EN WL0 VDD VSS decoder_driver
XR1 L1 H0 EN WL1 VDD VSS decoder_driver
XR2 L2 H0 EN WL2 VDD VSS decoder_driver
XR3 L3 H0 EN WL3 VDD VSS decoder_driver
XR4 L0 H1 EN WL4 VDD VSS decoder_driver
XR5 L1 H1 EN WL5 VDD VSS decoder_driver
XR6 L2 H1 EN WL6 VDD VSS decoder_driver
XR7 L3 H1 EN WL7 VDD VSS decoder_driver
XR8 L0 H2 EN WL8 VDD VSS decoder_driver
XR9 L1 H2 EN WL9 VDD VSS decoder_driver
XR10 L2 H2 EN WL10 VDD VSS decoder_driver
XR11 L3 H2 EN WL11 VDD VSS decoder_driver
XR12 L0 H3 EN WL12 VDD VSS decoder_driver
XR13 L1 H3 EN WL13 VDD VSS decoder_driver
XR14 L2 H3 EN WL14 VDD VSS decoder_driver
XR15 L3 H3 EN WL15 VDD VSS decoder_driver
.ends decoder_rows

* DECODER
.subckt decoder RA0 RA1 RA2 RA3 RWLEN WA0 WA1 WA2 WA3 WWLEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS
XREAD RA0 RA1 RA2 RA3 RWLEN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS decoder_rows
XWRITE WA0 WA1 WA2 WA3 WWLEN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS decoder_rows
.ends decoder
