* tdc_rcsw: RC charging switches, resistors per range and side, top-plate reset

.subckt tdc_rcsw VREF UP DN RANGE_Q RSTTOP TOPP TOPN VDDF VSS

* range steering on the filtered supply
* The steering sits in the edge path, so it shares the PFD's filtered supply.
XQ1P RQB RANGE_Q VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static input
XQ1N RQB RANGE_Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* P side, fine: PFG = NAND(UP, RQB), PFN = not PFG
XPF1P PFG UP VDDF VDDF sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ turns the 60 um switch off in about 30 ps
XPF2P PFG RQB VDDF VDDF sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPF3N PFG UP PFM VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ series pair closes it as fast
XPF4N PFM RQB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPF5P PFN PFG VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPF5N PFN PFG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P side, coarse: PCG = NAND(UP, RANGE_Q)
XPC1P PCG UP VDDF VDDF sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 24 um switch, half the gate
XPC2P PCG RANGE_Q VDDF VDDF sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC3N PCG UP PCM VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPC4N PCM RANGE_Q VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPC5P PCN PCG VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC5N PCN PCG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N side, fine: NFG = NAND(DN, RQB)
XNF1P NFG DN VDDF VDDF sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNF2P NFG RQB VDDF VDDF sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNF3N NFG DN NFM VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNF4N NFM RQB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNF5P NFN NFG VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF5N NFN NFG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N side, coarse: NCG = NAND(DN, RANGE_Q)
XNC1P NCG DN VDDF VDDF sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC2P NCG RANGE_Q VDDF VDDF sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC3N NCG DN NCM VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNC4N NCM RANGE_Q VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNC5P NCN NCG VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC5N NCN NCG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switches at the VREF end
* PMOS sources and wells on VREF, so on-resistance is set by VREF and not by VDD.
XSPF RPF PFG VREF VREF sky130_fd_pr__pfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ about 135 ohm of the 940 ohm fine path
XSPFN RPF PFN VREF VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ small, offsets part of the PMOS charge
XSPC RPC PCG VREF VREF sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ about 330 ohm of the 3.7 kohm coarse path
XSPCN RPC PCN VREF VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNF RNF NFG VREF VREF sky130_fd_pr__pfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XSNFN RNF NFN VREF VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNC RNC NCG VREF VREF sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSNCN RNC NCN VREF VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charging resistors, each at least 300 um2
* Fine is two 5.73 x 27 um strips in parallel (800 ohm, 310 um2), coarse one 5.73 x 58 um
* strip (3.36 kohm, 332 um2), both at tt. Each strip is its own instance for its own mismatch draw.
XRPF1 RPF TOPP VSS sky130_fd_pr__res_high_po_5p73 l=27
XRPF2 RPF TOPP VSS sky130_fd_pr__res_high_po_5p73 l=27
XRPC RPC TOPP VSS sky130_fd_pr__res_high_po_5p73 l=58
XRNF1 RNF TOPN VSS sky130_fd_pr__res_high_po_5p73 l=27
XRNF2 RNF TOPN VSS sky130_fd_pr__res_high_po_5p73 l=27
XRNC RNC TOPN VSS sky130_fd_pr__res_high_po_5p73 l=58

* top-plate reset and equalise
XTP TOPP RSTTOP VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 85 ohm, 2.7 pF clears in 3 ns
XTN TOPN RSTTOP VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTE TOPP RSTTOP TOPN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equalise the residues

.ends tdc_rcsw
