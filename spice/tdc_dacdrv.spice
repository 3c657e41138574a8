* Bottom-plate drivers with VREF decoupling

* One bit. D high puts B at VREF. The output PMOS gate swings to VDD, above its
* VREF source, so the PMOS is fully off while B sits at VSS.
.subckt tdc_dacdrv_bit D B VREF VDD VSS wpo=0.42 wno=0.42 wpi=0.42 wni=0.42

* input inverter
XMPI G D VDD VDD sky130_fd_pr__pfet_01v8 W={wpi} L=0.15 ad={wpi*0.29} as={wpi*0.29} pd={2*(wpi+0.29)} ps={2*(wpi+0.29)}
XMNI G D VSS VSS sky130_fd_pr__nfet_01v8 W={wni} L=0.15 ad={wni*0.29} as={wni*0.29} pd={2*(wni+0.29)} ps={2*(wni+0.29)}

* output inverter on VREF
XMPO B G VREF VREF sky130_fd_pr__pfet_01v8 W={wpo} L=0.15 ad={wpo*0.29} as={wpo*0.29} pd={2*(wpo+0.29)} ps={2*(wpo+0.29)}
XMNO B G VSS VSS sky130_fd_pr__nfet_01v8 W={wno} L=0.15 ad={wno*0.29} as={wno*0.29} pd={2*(wno+0.29)} ps={2*(wno+0.29)}

.ends tdc_dacdrv_bit


.subckt tdc_dacdrv DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREF VDD VSS

* drivers, side P
* Output PMOS 1 um per unit: bit 6 (64 um) settles to 0.1 LSB in 1.4 ns at slow,
* where the PMOS sees only VREF as gate drive. Output NMOS a third of that, for
* the return to VSS before the top-plate reset. Input inverter an eighth of the
* output stage, 0.1 ns from D to the output gate at slow.
* Bits 2 to 0 are wider than their units. Their bottom plates carry 90 to 160 fF of
* extracted wiring against 8 to 32 fF of units, and at 1 um a unit the one- and two-unit
* steps were only 55 to 70% and 90% there at the next comparator clock at slow.
XDP6 DP6 BP6 VREF VDD VSS tdc_dacdrv_bit wpo=64 wno=21 wpi=8 wni=6
XDP5 DP5 BP5 VREF VDD VSS tdc_dacdrv_bit wpo=32 wno=11 wpi=4 wni=3
XDP4 DP4 BP4 VREF VDD VSS tdc_dacdrv_bit wpo=16 wno=5.3 wpi=2 wni=1.5
XDP3 DP3 BP3 VREF VDD VSS tdc_dacdrv_bit wpo=8 wno=2.7 wpi=1 wni=0.75
XDP2 DP2 BP2 VREF VDD VSS tdc_dacdrv_bit wpo=8 wno=2.7 wpi=1 wni=0.75  $ 157 fF of plate and wiring
XDP1 DP1 BP1 VREF VDD VSS tdc_dacdrv_bit wpo=5 wno=1.7 wpi=0.84 wni=0.42  $ 112 fF of plate and wiring
XDP0 DP0 BP0 VREF VDD VSS tdc_dacdrv_bit wpo=4 wno=1.3 wpi=0.84 wni=0.42  $ 89 fF of plate and wiring

* drivers, side N
XDN6 DN6 BN6 VREF VDD VSS tdc_dacdrv_bit wpo=64 wno=21 wpi=8 wni=6
XDN5 DN5 BN5 VREF VDD VSS tdc_dacdrv_bit wpo=32 wno=11 wpi=4 wni=3
XDN4 DN4 BN4 VREF VDD VSS tdc_dacdrv_bit wpo=16 wno=5.3 wpi=2 wni=1.5
XDN3 DN3 BN3 VREF VDD VSS tdc_dacdrv_bit wpo=8 wno=2.7 wpi=1 wni=0.75
XDN2 DN2 BN2 VREF VDD VSS tdc_dacdrv_bit wpo=8 wno=2.7 wpi=1 wni=0.75
XDN1 DN1 BN1 VREF VDD VSS tdc_dacdrv_bit wpo=5 wno=1.7 wpi=0.84 wni=0.42
XDN0 DN0 BN0 VREF VDD VSS tdc_dacdrv_bit wpo=4 wno=1.3 wpi=0.84 wni=0.42

* VREF decoupling, 10.9 pF at tt
* Bit 6 draws about 0.7 pC within 1 ns. With the 10 ohm, 1 nH feed of the
* testbench VREF dips 13 mV at slow and is back well before the plate settles.
* MIM keeps it linear and free of leakage, and it can sit over the drivers.
XC0 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC4 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC5 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends tdc_dacdrv
