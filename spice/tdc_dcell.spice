* tdc_dcell: current-starved delay cell on the shared bias of tdc_dbias

.subckt tdc_dcell IN OUT VBP VDD VSS periods=1

* input inverter
XMBP inb IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBN inb IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* starved pull-up of x
XMI1 src VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units of the bias mirror give 2.4 uA
XMI2 src VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second unit
XMSW x inb src VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drain-side switch, so src stays at VDD between edges and kicks VBP only at them
XMRS x inb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears x as soon as IN falls
* The trim gate sets t_d. Its width grows by 2.55 um for each period beyond the first, so a
* two- or three-period cell is about 2.1 or 3.3 times one period, on the same bias.
XMC VSS x VSS VSS sky130_fd_pr__nfet_01v8 W={0.46+2.55*(periods-1)} L=0.5 ad={0.29*(0.46+2.55*(periods-1))} as={0.29*(0.46+2.55*(periods-1))} pd={2*(0.75+2.55*(periods-1))} ps={2*(0.75+2.55*(periods-1))}  $ 1.9 fF gate trims t_d to 2.6 ns at tt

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
