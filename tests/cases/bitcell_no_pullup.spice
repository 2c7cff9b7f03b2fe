* A bitcell with no pfet on Q
.subckt bitcell WWL RWL WBL WBLB RBL RBLB VDD VSS VGND
XPUQB QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XPDQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
.ends bitcell
