* GATES
.subckt control_inv A Y VDD VSS wp=0.84 wn=0.42 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
.ends control_inv

.subckt control_nand2 A B Y VDD VSS wp=0.84 wn=0.84
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
.ends control_nand2

.subckt control_nand3 A B C Y VDD VSS wp=0.84 wn=1.26
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.27} as={wp*0.27} pd={2*wp+0.54} ps={2*wp+0.54}
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.27} as={wn*0.27} pd={2*wn+0.54} ps={2*wn+0.54}
.ends control_nand3

* Transmission gate, on while N is high and P is low
.subckt control_pass A Y N P VDD VSS
XN A N Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XP A P Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends control_pass

* STORAGE
* Latch transparent while CLK is low
.subckt control_latch D Q CLK CLKB VDD VSS
XIN D M CLKB CLK VDD VSS control_pass
XFWD M MB VDD VSS control_inv
XFB MB MF VDD VSS control_inv wp=0.42 wn=0.42
XHOLD MF M CLK CLKB VDD VSS control_pass
XOUT MB Q VDD VSS control_inv wp=1.26 wn=0.84
.ends control_latch

* Flip-flop taking D at the rising edge of CLK
.subckt control_flop D Q CLK CLKB VDD VSS
XMIN D M CLKB CLK VDD VSS control_pass
XMFWD M MB VDD VSS control_inv
XMFB MB MF VDD VSS control_inv wp=0.42 wn=0.42
XMHOLD MF M CLK CLKB VDD VSS control_pass
XSIN MB S CLK CLKB VDD VSS control_pass
XSFWD S Q VDD VSS control_inv wp=1.26 wn=0.84
XSFB Q SF VDD VSS control_inv wp=0.42 wn=0.42
XSHOLD SF S CLKB CLK VDD VSS control_pass
.ends control_flop

* Slow inverter for the write pulse delay
* Long channels set the delay, and the two gate capacitors give it a load that tracks the devices
.subckt control_slow A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.227 as=0.227 pd=2.22 ps=2.22
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.113 as=0.113 pd=1.38 ps=1.38
XCP VDD Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XCN VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends control_slow

* CONTROL
.subckt control CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ SE PCHB RWLEN RAL0 RAL1 RAL2 RAL3 WWLEN WAQ0 WAQ1 WAQ2 WAQ3 WEN WIN
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDD VSS

* Clock buffers
* CLKI drives 26 storage elements, the read enable gate and the precharge driver
XCK1 CLK CKN VDD VSS control_inv wp=1.68 wn=0.84
XCK2 CKN CLKI VDD VSS control_inv wp=6.72 wn=3.36
XCK3 CLKI CLKBI VDD VSS control_inv wp=5.04 wn=2.52
CCLK CLKI VSS 30f

* Read address and enable latches
XLRE RE REL CLKI CLKBI VDD VSS control_latch
XLRA0 RA0 RAL0 CLKI CLKBI VDD VSS control_latch
XLRA1 RA1 RAL1 CLKI CLKBI VDD VSS control_latch
XLRA2 RA2 RAL2 CLKI CLKBI VDD VSS control_latch
XLRA3 RA3 RAL3 CLKI CLKBI VDD VSS control_latch

* Read wordline enable
* Ended by sense enable, or by the falling clock when sense enable never fires
* The edges that end a read are the strong ones here, SEB falling, RWN rising and RWLEN falling, since
* the read bitline keeps falling until the wordline is off and its precharge is most of a read's energy.
XSEB SE SEB VDD VSS control_inv wp=0.84 wn=0.84
XRWN REL CLKI SEB RWN VDD VSS control_nand3 wp=2.52 wn=1.26
XRWD RWN RWLEN VDD VSS control_inv wp=2.52 wn=3.36

* Precharge driver
* PCHB loads 48 least-width precharge gates and the replica's release gate, about 22 um
XPC1 CLKI PCN VDD VSS control_inv wp=1.68 wn=0.84
XPC2 PCN PCHB VDD VSS control_inv wp=4.2 wn=2.1

* Write flip-flops
XFWE WE WEN CLKI CLKBI VDD VSS control_flop
XFWA0 WA0 WAQ0 CLKI CLKBI VDD VSS control_flop
XFWA1 WA1 WAQ1 CLKI CLKBI VDD VSS control_flop
XFWA2 WA2 WAQ2 CLKI CLKBI VDD VSS control_flop
XFWA3 WA3 WAQ3 CLKI CLKBI VDD VSS control_flop
XFD0 DIN0 DQ0 CLKI CLKBI VDD VSS control_flop
XFD1 DIN1 DQ1 CLKI CLKBI VDD VSS control_flop
XFD2 DIN2 DQ2 CLKI CLKBI VDD VSS control_flop
XFD3 DIN3 DQ3 CLKI CLKBI VDD VSS control_flop
XFD4 DIN4 DQ4 CLKI CLKBI VDD VSS control_flop
XFD5 DIN5 DQ5 CLKI CLKBI VDD VSS control_flop
XFD6 DIN6 DQ6 CLKI CLKBI VDD VSS control_flop
XFD7 DIN7 DQ7 CLKI CLKBI VDD VSS control_flop
XFD8 DIN8 DQ8 CLKI CLKBI VDD VSS control_flop
XFD9 DIN9 DQ9 CLKI CLKBI VDD VSS control_flop
XFD10 DIN10 DQ10 CLKI CLKBI VDD VSS control_flop
XFD11 DIN11 DQ11 CLKI CLKBI VDD VSS control_flop
XFD12 DIN12 DQ12 CLKI CLKBI VDD VSS control_flop
XFD13 DIN13 DQ13 CLKI CLKBI VDD VSS control_flop
XFD14 DIN14 DQ14 CLKI CLKBI VDD VSS control_flop
XFD15 DIN15 DQ15 CLKI CLKBI VDD VSS control_flop

* Write pulse
* Ends after the slow chain from the falling clock, well before the next rising edge. It starts
* two long-channel stages late, once the write window has swung the bitlines, which costs the
* pulse that much of its width.
XWS1 CLKBI WS1 VDD VSS control_inv l=0.8
XWS2 WS1 CLKBD VDD VSS control_inv l=0.8
XWD1 CLKBI WD1 VDD VSS control_slow
XWD2 WD1 WD2 VDD VSS control_slow
XWD3 WD2 WD3 VDD VSS control_slow
XWD4 WD3 WD4 VDD VSS control_slow
XWD5 WD4 WDN VDD VSS control_inv
XWPN CLKBD WDN WEN WPN VDD VSS control_nand3
XWPD WPN WWLEN VDD VSS control_inv wp=2.52 wn=1.26

* Write window
* The write drivers swing the bitlines only inside the window, so the pairs stay high through
* the read in the high phase. It opens at the falling clock and closes two stages after the
* write pulse, once the wordline has fallen through the decoder.
XWC1 WDN WC1 VDD VSS control_inv l=0.3
XWC2 WC1 WCN VDD VSS control_inv l=0.3
* WIN loads 16 write drivers with about 20 um of gate
XWWN CLKBI WCN WEN WWN VDD VSS control_nand3
XWWD WWN WIN VDD VSS control_inv wp=3.36 wn=1.68
.ends control
