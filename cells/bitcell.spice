.subckt bitcell WWL RWL WBL WBLB RBL RBLB VDD VSS VGND

* STORAGE CORE
* Minimum pull-ups, so a normal write wins at sf; their current is what a weak write screens
XPUQ  Q  QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XPUQB QB Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
* Pull-downs at twice the pull-up hold the low node while a weak write keeps its bitline at VDD
XPDQ  Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPDQB QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* WRITE ACCESS
* 1.5 times the pull-up for a normal write at sf; a wider access lowers the weak-write current a good cell withstands
XAQ  WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.173 as=0.173 pd=1.82 ps=1.82
XAQB WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.173 as=0.173 pd=1.82 ps=1.82

* READ STACKS
* The RBL stack is gated by QB and the RBLB stack by Q, so a stored 1 discharges RBLB
* The storage-gated device is 2 um long, so a stack draws about 26 uA at tt and the bitline
* moves slowly enough against the replica path for the SAEC trim to set the swing at SE
XRSB RBL  QB RMB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRWB RMB  RWL VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS  RBLB Q  RM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW  RM   RWL VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

.ends bitcell
