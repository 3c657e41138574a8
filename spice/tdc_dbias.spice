* tdc_dbias: beta-multiplier bias shared by the four delay cells

.subckt tdc_dbias VBP VDD VSS

* beta multiplier
XMN1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ unit device, 1.1 uA at tt in moderate inversion
XMN2A VBP vbn ns VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ K = 4 as four units
XMN2B VBP vbn ns VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ K unit
XMN2C VBP vbn ns VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ K unit
XMN2D VBP vbn ns VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ K unit
XRB ns VSS VSS sky130_fd_pr__res_high_po_0p69 l=100  $ 47 kohm sets the bias, high_po keeps its tempco in ngspice
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror unit of the cells' pull-ups
XMP2 vbn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XMP1

* start-up
* kick is high while the bias current is low and pulls VBP down, which turns
* both mirrors on. XCK lifts kick with a fast VDD ramp, before the weak XMS1
* could. XMS3 goes to VSS, not to vbn: at ss and -40 C VBP sits below vbn, and
* a device between the two would hold them together in a false state.
XMS1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.55 uA at tt, 0.4 to 0.5 of the bias current at every corner
XMS2 kick vbn VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice XMN1, so kick falls near a quarter of the bias current
XMS3 VBP kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum size is enough to kick
XCK kick VDD sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ about 35 fF to VDD

* bias line to VDD
* Each cell's switch kicks VBP through its mirror's gate-drain overlap. The line is held
* to VDD, not VSS, so the mirrors' gate-source voltage rides out supply ripple.
XCV VBP VDD sky130_fd_pr__cap_mim_m3_1 W=6 L=6  $ about 75 fF
.ends tdc_dbias
