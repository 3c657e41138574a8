* area case

.subckt leaf A B VDD VSS w=2
XN A B VSS VSS sky130_fd_pr__nfet_01v8 W={w} L=0.5 ad={w*0.29} as={w*0.29} pd=1 ps=1
XR A B VSS sky130_fd_pr__res_high_po_5p73 l=10
.ends leaf

.subckt top A B VDD VSS
X1 A B VDD VSS leaf
X2 A B VDD VSS leaf w=4
XC A VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=5 m=2
XG A B VDD VDD sky130_fd_pr__pfet_01v8 W=1
+ L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB A VSS VSS VDD VDD B tdc_hd__nand
XL A B VDD VSS array
CW A VSS 40f
.ends top

.subckt array A B VDD VSS
XU A VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends array
