.subckt readout RBL RBLB PCHB SAE LCLK DOUT VDD VSS

* BITLINE PRECHARGE
* Least width. PCHB switches all 48 gates in every cycle, and 0.42 um still restores a bitline
* swung by 1 V in a small part of the 10 ns low phase.
XPCL RBL  PCHB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XPCR RBLB PCHB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XEQ  RBL  PCHB RBLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* SENSE AMPLIFIER
* Input pair at 2/0.3 sets most of the offset
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XINL  XL RBL  TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.54 as=0.54 pd=4.54 ps=4.54
XINR  XR RBLB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.54 as=0.54 pd=4.54 ps=4.54

* With the bitlines near VDD the input pair has a large overdrive, so the latch nfets' mismatch
* reaches the input almost unattenuated and they get the input pair's area.
* The pfets stay at 0.15 um, since a longer pfet's threshold leaves the latch nearly dead at ss and -20 C.
XNL SAL SAR XL  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.54 as=0.54 pd=4.54 ps=4.54
XNR SAR SAL XR  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.54 as=0.54 pd=4.54 ps=4.54
XPL SAL SAR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPR SAR SAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* Precharge of the outputs and the tail nodes
* XL and XR are reset to VDD, because left to charge through the latch nfets they would start
* from VDD less each nfet's own threshold and add its mismatch to the offset.
XRSL SAL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRSR SAR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRXL XL  SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRXR XR  SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* OUTPUT LATCH
* Low-threshold buffers ignore the shallow common dip of both outputs before the latch regenerates
* Least nfet and the old 1.3 ratio, since one of them switches in every read
XBLP ONE SAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.149 as=0.149 pd=1.64 ps=1.64
XBLN ONE SAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XBRP ZERO SAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.149 as=0.149 pd=1.64 ps=1.64
XBRN ZERO SAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* Set and reset gated by LCLK
* Least widths, as LCLK and one buffer switch these gates in every read and a 0.42 um stack
* still sets the NAND pair well before the read ends
XSPA SETB LCLK VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XSPB SETB ONE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XSNA SETB LCLK SMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XSNB SMID ONE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRPA RSTB LCLK VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRPB RSTB ZERO VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRNA RSTB LCLK RMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRNB RMID ZERO VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* NAND pair holding the read data
XQPA Q  SETB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XQPB Q  QB   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XQNA Q  SETB QMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XQNB QMID QB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
* QB drives the DOUT inverter as well, which is small enough for 0.84 um
XKPA QB RSTB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XKPB QB Q    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XKNA QB RSTB KMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XKNB KMID Q  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* DOUT DRIVER
* Sized for the 20 fF DOUT load with an edge far inside the access limit. At 2/1 um it added
* gate to QB and junction to DOUT that switch whenever the read word changes.
XDP DOUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.340 as=0.340 pd=3.06 ps=3.06
XDN DOUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.173 as=0.173 pd=1.82 ps=1.82

.ends readout
