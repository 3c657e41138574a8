* tdc_pfd: TSPC phase-frequency detector with SAMPLED latch, on a local filtered supply

.subckt tdc_pfd START STOP ARM UP DN PH SAMPLED VDDF VDD VSS

* supply filter, about 260 ohm and 120 pF (tau near 31 ns)
* The switch drivers draw about 2 pC from VDDF at the first edge of a sample. With 30 pF that
* was a droop of some 60 mV under the lagging edge's flop and driver, which stretched t_rst
* at slow by 140 ps and spread M by 10% over the corners. 120 pF holds the droop to about
* 17 mV. The resistor stays at 260 ohm, because through 700 ohm a ringing STOP moved the
* sample by 3 codes at slow.
XRF1 VDD VDDF VSS sky130_fd_pr__res_high_po_5p73 l=7  $ 0.52 kohm strip, two give 260 ohm
XRF2 VDD VDDF VSS sky130_fd_pr__res_high_po_5p73 l=7  $ second strip
XCF1 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 64 x 1.9 pF MIM, no channel resistance
XCF2 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF3 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF4 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF5 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF6 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF7 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF8 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF9 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF10 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF11 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF12 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF13 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF14 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF15 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF16 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF17 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF18 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF19 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF20 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF21 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF22 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF23 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF24 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF25 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF26 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF27 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF28 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF29 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF30 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF31 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF32 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF33 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF34 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF35 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF36 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF37 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF38 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF39 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF40 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF41 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF42 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF43 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF44 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF45 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF46 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF47 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF48 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF49 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF50 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF51 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF52 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF53 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF54 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF55 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF56 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF57 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF58 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF59 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF60 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF61 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF62 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF63 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF64 VDDF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* input buffers, identical for START and STOP
XB1P SA START VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um input, light load on the 50 ohm line
XB1N SA START VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2P CKU SA VDDF VDDF sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives three clock gates of the flop
XB2N CKU SA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3P SB STOP VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3N SB STOP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4P CKD SB VDDF VDDF sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4N CKD SB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UP flop
* XU arms while the clock is low and reset is off; the clock edge then discharges YU.
* Only the reset pulls YU up again, so UP holds when the clock falls before the reset.
* A ringing STOP shorter than t_rst would otherwise cut DN short. Both dynamic nodes have
* weak keepers, because at 125 C leakage turns a floating node into a false edge within
* the 50 ns that the clock can stay high after a reset.
XU1P XUM RST VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ no fight with XU3N in reset
XU2P XU CKU XUM VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3N XU RST VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU9N XU YU XUK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper, only with the clock high after a reset
XU10N XUK CKU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4P YU UP VDDF VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper, the stack overrides it
XU5N YU XU YUM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um stack sets the edge delay
XU6N YUM CKU VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU7P YU RSTB VDDF VDDF sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ reset pull-up wins over the stack
XU8P UP YU VDDF VDDF sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ UP drives steering, SN and the controller
XU8N UP YU VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DN flop, a copy of the UP flop
XD1P XDM RST VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P XD CKD XDM VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3N XD RST VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD9N XD YD XDK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD10N XDK CKD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD4P YD DN VDDF VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD5N YD XD YDM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD6N YDM CKD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD7P YD RSTB VDDF VDDF sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD8P DN YD VDDF VDDF sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD8N DN YD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coincidence, SN = NAND(UP, DN)
XS1P SN UP VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, sets part of t_rst
XS2P SN DN VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3N SN UP SNM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4N SNM DN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAMPLED latch: set by SN low, cleared by ARM low
XL1P SAMPLED SN VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2P SAMPLED SBAR VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3N SAMPLED SN LM1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4N LM1 SBAR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5P SBAR SAMPLED VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6P SBAR ARM VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7N SBAR SAMPLED LM2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL8N LM2 ARM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flop reset, RST = NAND(SN, SBAR, ARM)
* ARM low resets both flops and the latch whatever started the conversion.
XR1P RST SN VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast rise, part of t_rst
XR2P RST SBAR VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3P RST ARM VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4N RST SN RM1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5N RM1 SBAR RM2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6N RM2 ARM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR7P RSTB RST VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR8N RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the two reset pull-ups

* first edge, PH = UP or DN = NAND(YU, YD)
XP1P PH YU VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2P PH YD VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3N PH YU PM1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4N PM1 YD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tdc_pfd
