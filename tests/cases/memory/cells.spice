.subckt pair A B VDD VSS
XP B A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
.ends pair
.subckt chain A Y VDD VSS
X1 A M VDD VSS pair
X2 M Y VDD VSS pair
R1 Y VSS 1k
.ends chain
