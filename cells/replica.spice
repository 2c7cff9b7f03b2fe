.subckt replica RWLEN PCHB SAEC0 SAEC1 SAEC2 SE LCLK RWLR RBLR VDD VSS

* WORDLINE DRIVER
* A read row's NAND3 and inverter in the decoder at 2.25 times their sizes, RWLEN on the enable input
* and the address inputs tied high. The replica wordline carries a row's read gates and wire and then
* the replica column's strap and gates, 1.75 times a row's load. At a row's sizes it crossed half VDD
* 68 ps after the far wordline at tt. At 1.75 times them, code 0 met the SAEC target at every corner
* and the trim could only slow a read, so the driver is stronger still and the replica wordline leads
* the far wordline by about a sixth of its delay, which the SAEC steps give back.
XNPA WLN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5103 as=0.5103 pd=4.32 ps=4.32
XNPB WLN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5103 as=0.5103 pd=4.32 ps=4.32
XNPC WLN RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5103 as=0.5103 pd=4.32 ps=4.32
XNNA WLN VDD WM1 VSS sky130_fd_pr__nfet_01v8 w=2.835 l=0.15 ad=0.7655 as=0.7655 pd=6.21 ps=6.21
XNNB WM1 VDD WM2 VSS sky130_fd_pr__nfet_01v8 w=2.835 l=0.15 ad=0.7655 as=0.7655 pd=6.21 ps=6.21
XNNC WM2 RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=2.835 l=0.15 ad=0.7655 as=0.7655 pd=6.21 ps=6.21
XWP RWLR WLN VDD VDD sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.823 as=1.823 pd=14.04 ps=14.04
XWN RWLR WLN VSS VSS sky130_fd_pr__nfet_01v8 w=3.375 l=0.15 ad=0.9113 as=0.9113 pd=7.29 ps=7.29

* BITLINE PRECHARGE
* The replica's precharge is released by its own wordline, not by PCHB. As the replica wordline rises,
* each stack's 2 um storage-gated device sheds channel charge onto the bitline while its stack node
* falls, which lifted the bitline 0.9 V above VDD with the precharge already off. Held on until the
* wordline has passed the release gate, the precharge returns that charge to VDD. SE then keeps it
* off for the rest of the high phase, because a bitline restored after the wordline falls would drop
* SE and fire the wordlines a second time. In a cycle without a read it holds the bitline all cycle.
* Release gate, RELEASE = PCHB and (RWLR or SE), at small widths since its one load is the
* precharge's gate and its delay after RWLR is what keeps the precharge on through the shed charge
XRLPA RELEASEB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRLPB RELEASEB RWLR RLP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRLPC RLP SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRLNA RELEASEB PCHB RLN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRLNB RLN RWLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XRLNC RLN SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
* The rising RELEASE is the edge that lets the replica go, so its pfet is the wider
XRLIP RELEASE RELEASEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
XRLIN RELEASE RELEASEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
* 5 um holds the bitline within about 0.25 V of VDD at ff while 12 stacks shed their charge.
* At 2.5 um it rose 0.43 V at tt.
XPC RBLR RELEASE VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.361 as=1.361 pd=10.62 ps=10.62

* BITLINE LOAD
* The replica column and its stacks are drawn with the array; here is one readout's equalizer and input gate
XEQ RBLR VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XSA VSS RBLR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.54 as=0.54 pd=4.54 ps=4.54

* DETECTOR
* Skewed high so that it trips early on the falling replica bitline. The 5 um pfet took about 8 mV
* off code 0's margin at each corner against 3.4 um, and a wider one gains little more for its gate load.
XDTP DET RBLR VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.361 as=1.361 pd=10.62 ps=10.62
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
* Sized for 16 output latches of 1.68 um of clock gate each and the 20 fF wire
XLBP LCLKB SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XLBN LCLKB SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.173 as=0.173 pd=1.82 ps=1.82
XLCP LCLK LCLKB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XLCN LCLK LCLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
CLCLK LCLK VSS 20f

.ends replica
