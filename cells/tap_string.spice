* GATES
.subckt tap_string_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends tap_string_inv

* Transmission gate, on while N is high and P is low
* Wide, because three in series feed the 16 leg gates
.subckt tap_string_pass A Y N P VDD VSS
XN A N Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XP A P Y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends tap_string_pass

* TAP STRING
.subckt tap_string TE WWC0 WWC1 WWC2 WLEV VDD VSS

* Control inverters
XTEB TE TEB VDD VSS tap_string_inv
XC0 WWC0 WWCB0 VDD VSS tap_string_inv
XC1 WWC1 WWCB1 VDD VSS tap_string_inv
XC2 WWC2 WWCB2 VDD VSS tap_string_inv

* String
* Both ends open while TE is low, so the string draws no current
* About 28 uA at 1.8 V keeps the taps' source resistance low enough to charge 16 leg gates quickly
* The top resistor is 41 steps long, which keeps one step under 20 mV at 1.95 V
XTOP TOP TEB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XRTOP TOP T7 VSS sky130_fd_pr__res_high_po w=1.41 l=100
XR6 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR5 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR4 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR3 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR2 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR1 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR0 T1 T0 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
* Diode at the low end, so every tap rides on the nfet threshold
* The legs' level-setting device at about four times the leg current, so the legs sit about 0.4 V above threshold and stay in triode
XDIODE T0 T0 DIODES VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XBOTTOM DIODES TE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* Tap select
XM00 T0 M0 WWCB0 WWC0 VDD VSS tap_string_pass
XM01 T1 M0 WWC0 WWCB0 VDD VSS tap_string_pass
XM02 T2 M1 WWCB0 WWC0 VDD VSS tap_string_pass
XM03 T3 M1 WWC0 WWCB0 VDD VSS tap_string_pass
XM04 T4 M2 WWCB0 WWC0 VDD VSS tap_string_pass
XM05 T5 M2 WWC0 WWCB0 VDD VSS tap_string_pass
XM06 T6 M3 WWCB0 WWC0 VDD VSS tap_string_pass
XM07 T7 M3 WWC0 WWCB0 VDD VSS tap_string_pass
XM10 M0 N0 WWCB1 WWC1 VDD VSS tap_string_pass
XM11 M1 N0 WWC1 WWCB1 VDD VSS tap_string_pass
XM12 M2 N1 WWCB1 WWC1 VDD VSS tap_string_pass
XM13 M3 N1 WWC1 WWCB1 VDD VSS tap_string_pass
XM20 N0 WLEV WWCB2 WWC2 VDD VSS tap_string_pass
XM21 N1 WLEV WWC2 WWCB2 VDD VSS tap_string_pass

* Legs off while TE is low
XOFF WLEV TEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

.ends tap_string
