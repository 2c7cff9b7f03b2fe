* GATES
.subckt write_driver_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends write_driver_inv

* Y is low while A is high, or B and C both are
* Its pfets are in series like the nor2's and get the same width
.subckt write_driver_aoi21 A B C Y VDD VSS
XPA Y A PM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB PM B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPC PM C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XNB Y B NM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XNC NM C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends write_driver_aoi21

.subckt write_driver_nor2 A B Y VDD VSS
XPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends write_driver_nor2

* WRITE DRIVER
.subckt write_driver D WEN WIN TE WLEV WBL WBLB VDD VSS

* Side selection
* The window WIN enables a normal write. In test mode WEN enables the whole cycle, as the weak
* level needs most of the high phase to settle before the write wordline opens.
* LOW is high while WBL is the low-going side, LOWB while WBLB is
* ENB and one of LOW and LOWB switch in every write cycle, so these gates are kept to 0.84 um
* pfets in series and least nfets
XENB WIN TE WEN ENB VDD VSS write_driver_aoi21
XTEB TE TEB VDD VSS write_driver_inv
XWENB WEN WENB VDD VSS write_driver_inv
XDB D DB VDD VSS write_driver_inv
XLOW ENB D LOW VDD VSS write_driver_nor2
XLOWB ENB DB LOWB VDD VSS write_driver_nor2

* Bitline drivers
* About 20 fF, 16 access junctions and 10 fF of wire, swings in about 0.1 ns at 1 um. At 2 um the
* drivers doubled the LOW load that switches in every write, for an edge that the write wordline
* waits for anyway.
* The pull-down stacks open only while TE is low
XPU WBL LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.270 as=0.270 pd=2.54 ps=2.54
XPUB WBLB LOWB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.270 as=0.270 pd=2.54 ps=2.54
XPD WBL LOW PDM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.270 as=0.270 pd=2.54 ps=2.54
XPDB WBLB LOWB PDM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.270 as=0.270 pd=2.54 ps=2.54
XPDT PDM TEB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54

* WEAK LEG
* The leg is a resistive divider, so the bitline settles at a fixed share of VDD before the
* wordline opens and a good cell lifts it by its pull-up current times the leg resistance.
* It draws current only while TE and WEN are both high. WENB gates it rather than ENB, which
* is the same in test mode, so the leg's pfet is no load on ENB in a normal write.
XSW WBL LOW SWM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSWB WBLB LOWB SWM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSWT SWM TE LEG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XLEGW LEGM WENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* The test-mode pfet is 0.3 um long, so it is 7 kohm of the upper arm at tt and 17 kohm at ss
* with 1.5 V and -20 C. Its resistance falls as the supply rises, and the level's share of VDD
* rises with it as the good cells' edge does, about 30 mV higher at 1.95 V and -20 C than with
* resistors alone. The drawn write bitline needs that margin there.
XLEGT LEGTOP TEB LEGM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.27 as=0.27 pd=2.54 ps=2.54
* About 46 and 17 kohm, so the level sits between 0.27 and 0.45 VDD at every corner and code
XRUP LEGTOP LEG VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRDN LEG LEGLOW VSS sky130_fd_pr__res_high_po w=0.35 l=17
* Level-setting device, 1 um2 so its threshold mismatch moves the level by a few millivolts
* It works in triode, so the leg stays resistive
XLEV LEGLOW WLEV VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=1.18 ad=0.23 as=0.23 pd=2.24 ps=2.24

.ends write_driver
