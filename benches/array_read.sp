array read: row 0 written with Q low, then read through the read wordline driver

* SUPPLIES
VVDD VDD 0 pwl(0 0 1n {vdd})
VVSS VSS 0 0
VVGND VGND_SOURCE 0 0
RVGND VGND_SOURCE VGND 10

* WORDLINE DRIVERS
* The decoder's last stage, fed like its NAND output
VWWLN WWLN_SOURCE 0 pwl(0 0 1n {vdd} 1.5n {vdd} 1.65n 0 3n 0 3.15n {vdd})
RWWLN WWLN_SOURCE WWLN 1k
XWWLP WWL0 WWLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XWWLN WWL0 WWLN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
VRWLN RWLN_SOURCE 0 pwl(0 0 1n {vdd} 4n {vdd} 4.15n 0)
RRWLN RWLN_SOURCE RWLN 1k
XRWLP RWL0 RWLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XRWLN RWL0 RWLN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
RWWL1 WWL1 0 1k
RWWL2 WWL2 0 1k
RWWL3 WWL3 0 1k
RWWL4 WWL4 0 1k
RWWL5 WWL5 0 1k
RWWL6 WWL6 0 1k
RWWL7 WWL7 0 1k
RWWL8 WWL8 0 1k
RWWL9 WWL9 0 1k
RWWL10 WWL10 0 1k
RWWL11 WWL11 0 1k
RWWL12 WWL12 0 1k
RWWL13 WWL13 0 1k
RWWL14 WWL14 0 1k
RWWL15 WWL15 0 1k
RRWL1 RWL1 0 1k
RRWL2 RWL2 0 1k
RRWL3 RWL3 0 1k
RRWL4 RWL4 0 1k
RRWL5 RWL5 0 1k
RRWL6 RWL6 0 1k
RRWL7 RWL7 0 1k
RRWL8 RWL8 0 1k
RRWL9 RWL9 0 1k
RRWL10 RWL10 0 1k
RRWL11 RWL11 0 1k
RRWL12 RWL12 0 1k
RRWL13 RWL13 0 1k
RRWL14 RWL14 0 1k
RRWL15 RWL15 0 1k
RRWLR RWLR 0 1k

* WRITE BITLINES
* Every column writes a 0, so the read discharges RBL in all 16 columns at once
VWBL WBL_SOURCE 0 pwl(0 0 1n {vdd} 1.2n {vdd} 1.35n 0 3.3n 0 3.45n {vdd})
VWBLB WBLB_SOURCE 0 pwl(0 0 1n {vdd})
RWBL0 WBL_SOURCE WBL0 200
RWBL1 WBL_SOURCE WBL1 200
RWBL2 WBL_SOURCE WBL2 200
RWBL3 WBL_SOURCE WBL3 200
RWBL4 WBL_SOURCE WBL4 200
RWBL5 WBL_SOURCE WBL5 200
RWBL6 WBL_SOURCE WBL6 200
RWBL7 WBL_SOURCE WBL7 200
RWBL8 WBL_SOURCE WBL8 200
RWBL9 WBL_SOURCE WBL9 200
RWBL10 WBL_SOURCE WBL10 200
RWBL11 WBL_SOURCE WBL11 200
RWBL12 WBL_SOURCE WBL12 200
RWBL13 WBL_SOURCE WBL13 200
RWBL14 WBL_SOURCE WBL14 200
RWBL15 WBL_SOURCE WBL15 200
RWBLB0 WBLB_SOURCE WBLB0 200
RWBLB1 WBLB_SOURCE WBLB1 200
RWBLB2 WBLB_SOURCE WBLB2 200
RWBLB3 WBLB_SOURCE WBLB3 200
RWBLB4 WBLB_SOURCE WBLB4 200
RWBLB5 WBLB_SOURCE WBLB5 200
RWBLB6 WBLB_SOURCE WBLB6 200
RWBLB7 WBLB_SOURCE WBLB7 200
RWBLB8 WBLB_SOURCE WBLB8 200
RWBLB9 WBLB_SOURCE WBLB9 200
RWBLB10 WBLB_SOURCE WBLB10 200
RWBLB11 WBLB_SOURCE WBLB11 200
RWBLB12 WBLB_SOURCE WBLB12 200
RWBLB13 WBLB_SOURCE WBLB13 200
RWBLB14 WBLB_SOURCE WBLB14 200
RWBLB15 WBLB_SOURCE WBLB15 200

* READ BITLINE LOADS
* Column 0 gets the readout's precharge, equaliser and sense-amplifier input with the amplifier off;
* the other columns and the replica bitline are held at VDD through their precharge devices alone
VPCHB PCHB_SOURCE 0 pwl(0 0 3.8n 0 3.95n {vdd})
RPCHB PCHB_SOURCE PCHB 1k
XPCL RBL0 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPCR RBLB0 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XEQ RBL0 PCHB RBLB0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XINL VDD RBL0 TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.54 as=0.54 pd=4.54 ps=4.54
XINR VDD RBLB0 TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.54 as=0.54 pd=4.54 ps=4.54
XTAIL TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XP1 RBL1 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP2 RBL2 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP3 RBL3 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP4 RBL4 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP5 RBL5 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP6 RBL6 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP7 RBL7 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP8 RBL8 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP9 RBL9 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP10 RBL10 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP11 RBL11 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP12 RBL12 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP13 RBL13 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP14 RBL14 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP15 RBL15 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB1 RBLB1 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB2 RBLB2 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB3 RBLB3 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB4 RBLB4 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB5 RBLB5 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB6 RBLB6 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB7 RBLB7 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB8 RBLB8 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB9 RBLB9 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB10 RBLB10 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB11 RBLB11 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB12 RBLB12 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB13 RBLB13 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB14 RBLB14 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB15 RBLB15 PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPR RBLR PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* ARRAY
XARRAY RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 RBLB8 RBLB9 RBLB10 RBLB11 RBLB12 RBLB13 RBLB14 RBLB15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RWLR RBLR VDD VSS VGND array

* ANALYSIS
* The fall is timed from the wordline's mid-swing to the bitline's mid-swing
.param half = {vdd / 2}
.options klu
.tran 5p 9n 0 20p
.meas tran rbl_fall trig v(rwl0) val=half rise=1 targ v(rbl0) val=half fall=1
.meas tran rblb_low min v(rblb0) from=4n to=9n
.meas tran rbl_fall_ns param='rbl_fall * 1e9'
.meas tran rblb_droop_mv param='(vdd - rblb_low) * 1e3'
.end
