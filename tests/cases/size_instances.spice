* size parser case

.subckt demo A B VDD VSS
* devices
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ input device
XM2 A B VDD VDD sky130_fd_pr__pfet_01v8
+ W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ continued line
XR1 A B VSS sky130_fd_pr__res_high_po_5p73 l=27  $ width from the name
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XM3 A B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV A B VDD VSS inverter
.ends demo

CW A 0 40f  $ wire load
