* tdc_rcsw: RC charging switches, resistors per range and side, top-plate reset

.subckt tdc_rcsw VREF UP DN RANGE_Q RSTTOP TOPP TOPN VDDF VSS

* range buffer
* The steering sits in the edge path, so it shares the PFD's filtered supply.
XQ1P RQB RANGE_Q VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one small gate on the controller's buffer
XQ1N RQB RANGE_Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQ2P RQ RQB VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static, drives two coarse NAND inputs
XQ2N RQ RQB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P side, fine: PFA = NAND(UP, RQB), PFN = not PFA, PFG = not PFN
* The gate must reach VSS well inside t_rst. A lagging switch that opens before it is fully
* on returns less channel charge to its plate than the leading one, which reads as a step
* of about 10 ps at zero delay.
XPF1P PFA UP VDDF VDDF sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NAND sized for its inverter load
XPF2P PFA RQB VDDF VDDF sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPF3N PFA UP PFM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, as fast as the pull-up
XPF4N PFM RQB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF5P PFN PFA VDDF VDDF sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ fan-out of five into the last stage
XPF5N PFN PFA VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPF6P PFG PFN VDDF VDDF sky130_fd_pr__pfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ lifts 0.5 pF of switch gate past threshold in about 50 ps
XPF6N PFG PFN VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ pulls the gate fully down well inside t_rst

* P side, coarse: PCA = NAND(UP, RQ)
XPC1P PCA UP VDDF VDDF sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ a quarter of the fine switch, smaller chain
XPC2P PCA RQ VDDF VDDF sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPC3N PCA UP PCM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC4N PCM RQ VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC5P PCN PCA VDDF VDDF sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC5N PCN PCA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC6P PCG PCN VDDF VDDF sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.15 pF of switch gate
XPC6N PCG PCN VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* N side, fine: NFA = NAND(DN, RQB)
XNF1P NFA DN VDDF VDDF sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNF2P NFA RQB VDDF VDDF sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNF3N NFA DN NFM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF4N NFM RQB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF5P NFN NFA VDDF VDDF sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNF5N NFN NFA VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNF6P NFG NFN VDDF VDDF sky130_fd_pr__pfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XNF6N NFG NFN VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* N side, coarse: NCA = NAND(DN, RQ)
XNC1P NCA DN VDDF VDDF sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNC2P NCA RQ VDDF VDDF sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNC3N NCA DN NCM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC4N NCM RQ VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC5P NCN NCA VDDF VDDF sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC5N NCN NCA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC6P NCG NCN VDDF VDDF sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC6N NCG NCN VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* switches at the VREF end
* PMOS sources and wells on VREF, so the gate drive is VREF whatever VDD does. Low-Vt
* PMOS because the standard one leaves the linear region at ss and -40 C with 1.2 V of drive.
XSPF RPF PFG VREF VREF sky130_fd_pr__pfet_01v8_lvt W=180 L=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58  $ about 38 ohm, 6 to 7% of the fine path over the corners
XSPFN RPF PFN VREF VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nearly off at a 1.2 V source, kept small
XSPC RPC PCG VREF VREF sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ a quarter of fine for the same share of a four times longer path
XSPCN RPC PCN VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNF RNF NFG VREF VREF sky130_fd_pr__pfet_01v8_lvt W=180 L=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58
XSNFN RNF NFN VREF VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNC RNC NCG VREF VREF sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSNCN RNC NCN VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charging resistors, each at least 300 um2
* Fine is three 5.73 x 35.7 um strips in parallel (695 ohm, 614 um2), coarse one 5.73 x 56.8 um
* strip (3.28 kohm, 325 um2), both at tt. Each strip is its own instance for its own mismatch draw.
* The lengths centre the gain: +-FS at the fast corner reads about 123 codes from mid-scale
* in both ranges. The fine range needs the lower tau because its t_rst/tau is four times larger.
XRPF1 RPF TOPP VSS sky130_fd_pr__res_high_po_5p73 l=35.7
XRPF2 RPF TOPP VSS sky130_fd_pr__res_high_po_5p73 l=35.7
XRPF3 RPF TOPP VSS sky130_fd_pr__res_high_po_5p73 l=35.7
XRPC RPC TOPP VSS sky130_fd_pr__res_high_po_5p73 l=56.8
XRNF1 RNF TOPN VSS sky130_fd_pr__res_high_po_5p73 l=35.7
XRNF2 RNF TOPN VSS sky130_fd_pr__res_high_po_5p73 l=35.7
XRNF3 RNF TOPN VSS sky130_fd_pr__res_high_po_5p73 l=35.7
XRNC RNC TOPN VSS sky130_fd_pr__res_high_po_5p73 l=56.8

* reset driver
XT1P RSTX RSTTOP VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one small gate on the controller's buffer
XT1N RSTX RSTTOP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2P RST RSTX VDDF VDDF sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 60 fF of switch gate in under 0.2 ns at slow
XT2N RST RSTX VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT3P RSTD RST VDDF VDDF sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ dummies follow the switches, one stage later
XT3N RSTD RST VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* top-plate reset and equalise
XTP TOPP RST VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 65 ohm at slow, the 5 ns window holds 20 time constants of 3.5 pF
XTN TOPN RST VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTE TOPP RST TOPN VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ equalise the residues

* injection dummies
* Each takes back the channel charge that the reset and equalise switches leave on its plate
* when they open. They turn on one stage after the switches open. Half of 12 um and half of
* 6 um would be 9 um, which overshoots by 0.5 mV at tt and 0.8 mV at fast.
XDP TOPP RSTD TOPP VSS sky130_fd_pr__nfet_01v8 W=8.3 L=0.15 ad=2.407 as=2.407 pd=17.18 ps=17.18  $ residue within 0.11 mV at tt, slow and fast
XDN TOPN RSTD TOPN VSS sky130_fd_pr__nfet_01v8 W=8.3 L=0.15 ad=2.407 as=2.407 pd=17.18 ps=17.18

.ends tdc_rcsw
