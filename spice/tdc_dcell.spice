* tdc_dcell: current-starved delay cell with its own beta-multiplier bias

.subckt tdc_dcell IN OUT VDD VSS periods=1

* beta multiplier
XMN1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ unit device, 1.1 uA at tt in moderate inversion
XMN2A vbp vbn ns VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ K = 4 as four units
XMN2B vbp vbn ns VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ K unit
XMN2C vbp vbn ns VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ K unit
XMN2D vbp vbn ns VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ K unit
XRB ns VSS VSS sky130_fd_pr__res_high_po_0p69 l=100  $ 47 kohm sets the bias, high_po keeps its tempco in ngspice
XMP1 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gates so the loop settles within 30 ns
XMP2 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XMP1

* start-up
* kick is high while the bias current is low and pulls vbp down, which turns
* both mirrors on. XCK lifts kick with a fast VDD ramp, before the weak XMS1
* could. XMS3 goes to VSS, not to vbn: at ss and -40 C vbp sits below vbn, and
* a device between the two would hold them together in a false state.
XMS1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.55 uA at tt, 0.4 to 0.5 of the bias current at every corner
XMS2 kick vbn VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice XMN1, so kick falls near a quarter of the bias current
XMS3 vbp kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum size is enough to kick
XCK kick VDD sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ about 35 fF to VDD

* input inverter
XMBP inb IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBN inb IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* starved pull-up of x
XMI1 src vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit of XMP1, two give 2.4 uA
XMI2 src vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second unit
XMSW x inb src VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drain-side switch, so src stays at VDD and never kicks vbp
XMRS x inb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears x as soon as IN falls
* The trim gate sets t_d. Its width grows by 2.55 um for each period beyond the first, so a
* two- or three-period cell is 2.15 or 3.2 times one period at tt and at ff, with one bias.
XMC VSS x VSS VSS sky130_fd_pr__nfet_01v8 W={0.65+2.55*(periods-1)} L=0.5 ad={0.29*(0.65+2.55*(periods-1))} as={0.29*(0.65+2.55*(periods-1))} pd={2*(0.94+2.55*(periods-1))} ps={2*(0.94+2.55*(periods-1))}  $ 2.7 fF gate trims t_d to 2.6 ns at tt

* detector
* The ratio puts the trip near VDD - |Vtp|. That swing grows with VDD and with
* a low |Vtp| (ff, hot) about as fast as the PTAT bias current does, so t_d
* changes little between the corners.
XMDP y x VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong side of the ratio
XMDN y x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak side, 1/16 of XMDP in W/L
XMYP yb y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMYN yb y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate with IN, so IN low clears OUT without waiting for x
XMGP1 z yb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGP2 z IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ wide for the fast clear
XMGN1 z yb gs VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stacked pair at twice minimum
XMGN2 gs IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stacked pair at twice minimum

* output inverter
XMOP OUT z VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ drives 5 fF and one gate
XMON OUT z VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast clear edge

.ends tdc_dcell
