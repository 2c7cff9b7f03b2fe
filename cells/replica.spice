.subckt replica RWLEN PCHB SAEC0 SAEC1 SAEC2 SE VDD VSS VGND

* WORDLINE DRIVER
* Sizes of a read row's NAND3 and inverter in the decoder, RWLEN on the enable input and the address inputs tied high
XNPA WLN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNPB WLN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNPC WLN RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNNA WLN VDD WM1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
XNNB WM1 VDD WM2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
XNNC WM2 RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
XWP RWLR WLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XWN RWLR WLN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54

* WORDLINE LOAD
* Read-wordline gates of a row, 24 here and 8 in the replica stacks
* Drain and source on VGND keep each channel inverted under a high wordline, as in a read cell
XWL0 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL1 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL2 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL3 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL4 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL5 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL6 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL7 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL8 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL9 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL10 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL11 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL12 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL13 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL14 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL15 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL16 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL17 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL18 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL19 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL20 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL21 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL22 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XWL23 VGND RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
CRWL RWLR VSS 15f

* REPLICA STACKS
* Bitcell read stacks with the storage gate tied high, placed past the last column
* Eight stacks bring the replica bitline to the detector when a real bitline has moved by 70 to 130 mV,
* so that the replica adds little to the fixed delay before sense enable
XRS0 RBLR VDD RM0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRW0 RM0 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRS1 RBLR VDD RM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRW1 RM1 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRS2 RBLR VDD RM2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRW2 RM2 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRS3 RBLR VDD RM3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRW3 RM3 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRS4 RBLR VDD RM4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRW4 RM4 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRS5 RBLR VDD RM5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRW5 RM5 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRS6 RBLR VDD RM6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRW6 RM6 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRS7 RBLR VDD RM7 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRW7 RM7 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* BITLINE LOAD
* Off stacks fill the column to 16, then the wire and one readout's precharge and input gate
XDS0 RBLR VSS DM0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDW0 DM0 VSS VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDS1 RBLR VSS DM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDW1 DM1 VSS VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDS2 RBLR VSS DM2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDW2 DM2 VSS VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDS3 RBLR VSS DM3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDW3 DM3 VSS VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDS4 RBLR VSS DM4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDW4 DM4 VSS VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDS5 RBLR VSS DM5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDW5 DM5 VSS VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDS6 RBLR VSS DM6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDW6 DM6 VSS VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDS7 RBLR VSS DM7 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XDW7 DM7 VSS VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
CRBL RBLR VSS 10f
XPC RBLR PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XEQ RBLR VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XSA VSS RBLR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.54 as=0.54 pd=4.54 ps=4.54

* DETECTOR
* Skewed high so that it trips early on the falling replica bitline
XDTP DET RBLR VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
XDTN DET RBLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* SAEC DELAY
* Binary-weighted gate capacitors on the rising node DET, each behind a transmission gate scaled with it
* The detector's pfet and the 0.7/0.5 um unit capacitor give steps of about 13 ps at ss and 8 ps at fs
* at SE, which move the bitline differential by 30 to 60 mV a step
XCBP0 SAECB0 SAEC0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XCBN0 SAECB0 SAEC0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XCBP1 SAECB1 SAEC1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XCBN1 SAECB1 SAEC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XCBP2 SAECB2 SAEC2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XCBN2 SAECB2 SAEC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XGN0 DET SAEC0 C0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XGP0 DET SAECB0 C0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XGN1 DET SAEC1 C1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XGP1 DET SAECB1 C1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XGN2 DET SAEC2 C2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
XGP2 DET SAECB2 C2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
XC0_0 VSS C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.189 as=0.189 pd=1.94 ps=1.94
XC1_0 VSS C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.189 as=0.189 pd=1.94 ps=1.94
XC1_1 VSS C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.189 as=0.189 pd=1.94 ps=1.94
XC2_0 VSS C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.189 as=0.189 pd=1.94 ps=1.94
XC2_1 VSS C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.189 as=0.189 pd=1.94 ps=1.94
XC2_2 VSS C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.189 as=0.189 pd=1.94 ps=1.94
XC2_3 VSS C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.189 as=0.189 pd=1.94 ps=1.94

* SENSE-ENABLE DRIVER
* Three inversions from the replica bitline to SE are the fewest that give a rising SE
* D1 has a strong pull-down for the wide SE pfet
XD1P D1 DET VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
XD1N D1 DET VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
* Skewed toward the rising edge, which sets access time, for 16 SAE and LCLK loads and the 20 fF wire
XSEP SE D1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.4 as=5.4 pd=40.54 ps=40.54
XSEN SE D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
CSE SE VSS 20f

.ends replica
