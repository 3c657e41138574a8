* tdc: TexDeadTimeTDC top level, block instances and estimated wire loads

.subckt tdc VDD VSS VREF START STOP RANGE RST_N DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ OVR RNG DONE

* time to voltage
XPFD START STOP ARM UP DN PH SAMPLED VDDF VDD VSS tdc_pfd
XRCSW VREF UP DN RANGE_Q RSTTOP TOPP TOPN VDDF VSS tdc_rcsw

* capacitor DAC
XCARRAY TOPP TOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS tdc_carray
XDACDRV RP6 RP5 RP4 RP3 RP2 RP1 RP0 RN6 RN5 RN4 RN3 RN2 RN1 RN0
+ BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREF VDD VSS tdc_dacdrv

* comparator and decision spacing
XCOMP TOPP TOPN CLKC OUTP OUTN VALID VDD VSS tdc_comp
XDCLK VALID DLY VDD VSS tdc_dcell

* lone-edge time-out, three cells from PH
XDTO1 PH TO1 VDD VSS tdc_dcell
XDTO2 TO1 TO2 VDD VSS tdc_dcell
XDTO3 TO2 TIMEOUT VDD VSS tdc_dcell

* end-phase timing
XDEND ENDIN ENDD VDD VSS tdc_dcell

* controller
XCTRL RST_N RANGE SAMPLED TIMEOUT UP VALID OUTP DLY ENDD ARM CLKC ENDIN RSTTOP RANGE_Q
+ RP6 RP5 RP4 RP3 RP2 RP1 RP0 RN6 RN5 RN4 RN3 RN2 RN1 RN0
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 OVR RNG DONE VDD VSS tdc_ctrl

* estimated wire loads
CWTOPP TOPP VSS 40f  $ top-plate bus across the array to the comparator
CWTOPN TOPN VSS 40f
CWUP UP VSS 10f  $ PFD to steering and controller, 100 um
CWDN DN VSS 10f
CWPH PH VSS 5f
CWSAMPLED SAMPLED VSS 10f  $ PFD to controller, 150 um
CWARM ARM VSS 10f
CWRSTTOP RSTTOP VSS 15f  $ controller to the three reset switches
CWRANGEQ RANGE_Q VSS 10f
CWCLKC CLKC VSS 10f
CWVALID VALID VSS 10f
CWOUTP OUTP VSS 5f
CWDLY DLY VSS 5f
CWENDIN ENDIN VSS 5f
CWENDD ENDD VSS 10f
CWBP6 BP6 VSS 20f  $ bottom-plate wiring grows with the bit weight
CWBN6 BN6 VSS 20f
CWBP5 BP5 VSS 10f
CWBN5 BN5 VSS 10f
CWBP4 BP4 VSS 5f
CWBN4 BN4 VSS 5f
CWBP3 BP3 VSS 3f
CWBN3 BN3 VSS 3f
CWBP2 BP2 VSS 2f
CWBN2 BN2 VSS 2f
CWBP1 BP1 VSS 2f
CWBN1 BN1 VSS 2f
CWBP0 BP0 VSS 2f
CWBN0 BN0 VSS 2f

.ends tdc
