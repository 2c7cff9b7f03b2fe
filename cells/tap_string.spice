* GATES
.subckt tap_string_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends tap_string_inv

* TAP STRING
.subckt tap_string TE WWC0 WWC1 WWC2 WLEV VDD VSS

* Control inverters
XTEB TE TEB VDD VSS tap_string_inv
XC0 WWC0 WWCB0 VDD VSS tap_string_inv
XC1 WWC1 WWCB1 VDD VSS tap_string_inv
XC2 WWC2 WWCB2 VDD VSS tap_string_inv

* String
* Both ends open while TE is low, so the string draws no current
* About 28 uA at 1.8 V, so WLEV charges the 16 leg gates quickly
XTOP TOP TEB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XRTOP TOP WLEV VSS sky130_fd_pr__res_high_po w=1.41 l=100
* Diode, so every level rides on the nfet threshold
* Biased so the legs' level-setting devices run well above threshold, in triode
XDIODE WLEV WLEV CODE2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.27 as=0.27 pd=2.54 ps=2.54

* Code segments
* WWC selects the tap by shorting binary segments below the diode. A transmission-gate mux at
* the diode's level, near 1 V, is almost off at ss and 1.5 V, so the switches sit near VSS.
* One unit is about 1 kohm, so one step stays under 30 mV at 1.95 V
XR2 CODE2 CODE1 VSS sky130_fd_pr__res_high_po w=1.41 l=15.71
XR1 CODE1 CODE0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.25
XR0 CODE0 BOTTOM VSS sky130_fd_pr__res_high_po w=1.41 l=3.02
XS2 CODE2 WWCB2 CODE1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XS1 CODE1 WWCB1 CODE0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XS0 CODE0 WWCB0 BOTTOM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XBOTTOM BOTTOM TE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* Legs off while TE is low
XOFF WLEV TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

.ends tap_string
