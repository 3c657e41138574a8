* tdc_comp: PMOS-input StrongARM comparator with output buffers and VALID

.subckt tdc_comp INP INN CLKC RST_N OUTP OUTN VALID VDD VSS

* clock inverter, low during evaluation
XMCP clkb CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCN clkb CLKC VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tail switch, opened again by the decision
* The series device cuts the tail supply once either output has flipped, so the pair does not
* fill its channel at full gate drive after the decision. The tail capacitance then holds the
* winning latch node at about 1.3 V until reset, well above the threshold of the first output
* inverter. The tail current sets the pair overdrive and so most of the charge drawn per
* decision. At 6 um the ss decision with the inputs at 0.65 V still comes within 3.5 ns; 5 um
* misses it.
XMTS tailtop any VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT tail clkb tailtop VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair, 66 um2 each
* Low-Vt devices because the standard pfet is near cutoff at ss, -40 C, 1.62 V with the inputs
* at 0.65 V. Their mismatch coefficient is twice the standard one, so the area is set by offset.
* The channel is 1 um rather than 1.5 um for the same area, because the wider pair integrates
* faster at a lower overdrive and lets the tail be smaller.
XMIP dp INP tail well sky130_fd_pr__pfet_01v8_lvt W=66 L=1 ad=19.14 as=19.14 pd=132.58 ps=132.58
XMIN dn INN tail well sky130_fd_pr__pfet_01v8_lvt W=66 L=1 ad=19.14 as=19.14 pd=132.58 ps=132.58

* filtered n-well of the pair, about 100 kohm and 5.7 pF (tau near 0.57 us)
* With the well on VDD, the pair's gate-to-body capacitance coupled 3.4% of every supply step
* into the floating plates, 1.7 mV for 50 mV of ripple. The well keeps its DC level. The
* resistor is 210 um rather than 200 um to make up for the junction of the well tie below.
XRW VDD well VSS sky130_fd_pr__res_high_po_0p69 l=210
XCW1 well VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCW2 well VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCW3 well VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* well tie while RST_N is low
* The filter alone left the well 1.2 V below VDD for microseconds after a fast VDD ramp, with
* the tail junction forward biased in the first conversions. This switch holds the well on
* VDD through power-up and reset (63% in 6 ns from 0 V at ss), and is off
* (gate on VDD) while the converter runs, so the filter still keeps ripple off the plates.
XMWT well RST_N VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cross-coupled latch
* The latch PMOS threshold reaches the input divided by about 6 at 0.3 V and by 5 at 0.1 V,
* so it is 20 um wide. A longer channel weakens the latch and raises that share instead.
* The NMOS share is under 0.3 mV at 1 um.
* Low-Vt PMOS to keep Vtn + |Vtp| well below 1.62 V at ss, -40 C, where the standard pair stalls the latch.
XMLPP latn latp dp VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLPN latp latn dn VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLNP latn latp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNN latp latn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VSS while CLKC is low
* The tail is pulled down with the drains, so the pair is off at the same levels after every
* reset and returns the same gate charge to the floating plates whatever the last decision was.
* At 2 um the tail is within 0.1% of VSS after 2.5 ns of reset at ss.
XMRT tail clkb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRLP latp clkb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRLN latn clkb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDP dp clkb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRDN dn clkb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffers
* The first inverter has a weak pull-down to put its threshold well above the latch's
* metastable level, so the losing side never flips its output while the latch resolves.
XMBP1 outpb latp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP2 outpb latp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBN1 outnb latn VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2 outnb latn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP3 OUTP outpb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP4 OUTP outpb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN3 OUTN outnb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN4 OUTN outnb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* either output high
XMVP1 any outpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP2 any outnb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN1 any outpb mid VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN2 mid outnb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VALID delay
* Long-channel inverters hold VALID back from OUTP so the controller's flip-flops get
* setup time at the fast corner. The same delay gives the latch time to reset before VALID falls.
XMD1P d1 any VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1N d1 any VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2P d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2N d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3P d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3N d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4P VALID d3 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4N VALID d3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends tdc_comp
