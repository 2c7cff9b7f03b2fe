.subckt replica RWLEN PCHB SAEC0 SAEC1 SAEC2 SE LCLK VDD VSS VGND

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

* WORDLINE WIRE
CRWL RWLR VSS 15f

* REPLICA STACKS
* Bitcell read stacks placed past the last column, 32 of them so that the replica wordline carries
* a real row's 32 read gates. Only the first 20 have their storage gate tied high. With all 32 on,
* the replica bitline crossed within 40 to 90 ps of the far wordline, SE was timed by gate delays,
* and the margin at 85 C fell to half that at -20 C. The other 12 are off like unselected cells.
XRS0 RBLR VDD RM0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW0 RM0 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS1 RBLR VDD RM1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW1 RM1 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS2 RBLR VDD RM2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW2 RM2 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS3 RBLR VDD RM3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW3 RM3 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS4 RBLR VDD RM4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW4 RM4 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS5 RBLR VDD RM5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW5 RM5 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS6 RBLR VDD RM6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW6 RM6 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS7 RBLR VDD RM7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW7 RM7 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS8 RBLR VDD RM8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW8 RM8 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS9 RBLR VDD RM9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW9 RM9 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS10 RBLR VDD RM10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW10 RM10 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS11 RBLR VDD RM11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW11 RM11 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS12 RBLR VDD RM12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW12 RM12 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS13 RBLR VDD RM13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW13 RM13 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS14 RBLR VDD RM14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW14 RM14 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS15 RBLR VDD RM15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW15 RM15 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS16 RBLR VDD RM16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW16 RM16 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS17 RBLR VDD RM17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW17 RM17 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS18 RBLR VDD RM18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW18 RM18 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS19 RBLR VDD RM19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW19 RM19 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS20 RBLR VSS RM20 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW20 RM20 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS21 RBLR VSS RM21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW21 RM21 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS22 RBLR VSS RM22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW22 RM22 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS23 RBLR VSS RM23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW23 RM23 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS24 RBLR VSS RM24 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW24 RM24 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS25 RBLR VSS RM25 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW25 RM25 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS26 RBLR VSS RM26 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW26 RM26 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS27 RBLR VSS RM27 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW27 RM27 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS28 RBLR VSS RM28 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW28 RM28 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS29 RBLR VSS RM29 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW29 RM29 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS30 RBLR VSS RM30 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW30 RM30 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS31 RBLR VSS RM31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW31 RM31 RWLR VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* BITLINE LOAD
* The wire and one readout's precharge and input gate
CRBL RBLR VSS 10f
XPC RBLR PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XEQ RBLR VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XSA VSS RBLR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.54 as=0.54 pd=4.54 ps=4.54

* DETECTOR
* Skewed high so that it trips early on the falling replica bitline
XDTP DET RBLR VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.907 as=0.907 pd=7.26 ps=7.26
XDTN DET RBLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* SAEC DELAY
* Binary-weighted gate capacitors on the rising node DET, each behind a transmission gate scaled with it
* The detector's pfet and the 0.7/0.5 um unit capacitor give steps of about 9 ps at ss and 6 ps at fs
* at SE, which move the bitline differential by 7 to 10 mV a step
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
* D1 has a strong pull-down for the SE pfet
XD1P D1 DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XD1N D1 DET VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
* Skewed toward the rising edge, which sets access time, for the 16 amplifier tails and resets and the 20 fF wire
XSEP SE D1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54
XSEN SE D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
CSE SE VSS 20f

* OUTPUT LATCH CLOCK
* LCLK follows SE through two inverters, so the SE driver carries only the amplifiers
* and the output latches open once the amplifiers have split
XLBP LCLKB SE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
XLBN LCLKB SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XLCP LCLK LCLKB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54
XLCN LCLK LCLKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
CLCLK LCLK VSS 20f

.ends replica
