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
XCOMP TOPP TOPN CLKC RST_N OUTP OUTN VALID VDD VSS tdc_comp
XDCLK VALID DLY VBP VDD VSS tdc_dcell

* lone-edge time-out, three periods from PH
XDTO PH TIMEOUT VBP VDD VSS tdc_dcell periods=3

* end phase: plates return, then two periods of top-plate reset
XDEND1 ENDIN ENDA VBP VDD VSS tdc_dcell
XDEND2 ENDA ENDD VBP VDD VSS tdc_dcell periods=2

* one bias for the four delay cells
XDBIAS VBP VDD VSS tdc_dbias

* controller
XCTRL RST_N RANGE SAMPLED TIMEOUT UP DN VALIDK OUTP DLY ENDAK ENDDK ARMC CLKCC ENDINC RSTTOPC RANGEQC
+ RPC6 RPC5 RPC4 RPC3 RPC2 RPC1 RPC0 RNC6 RNC5 RNC4 RNC3 RNC2 RNC1 RNC0
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 OVR RNG DONE VDD VSS tdc_ctrl

* clock buffers into the controller
* VALID clocks sixteen registers and ENDA eleven; the cells' own outputs are too weak for
* that many pins, and a slow edge across them lets the simulator's step decide races.
XKVALID VALID VSS VSS VDD VDD VALIDK tdc_hd__clkbuf_4
XKENDA ENDA VSS VSS VDD VDD ENDAK tdc_hd__clkbuf_2
XKENDD ENDD VSS VSS VDD VDD ENDDK tdc_hd__clkbuf_2

* controller outputs into the analog blocks
* One cell for P and N, so both sides of the DAC switch with the same delay.
XBARM ARMC VSS VSS VDD VDD ARM tdc_hd__buf_2
XBCLKC CLKCC VSS VSS VDD VDD CLKC tdc_hd__buf_2
XBENDIN ENDINC VSS VSS VDD VDD ENDIN tdc_hd__buf_1
XBRSTTOP RSTTOPC VSS VSS VDD VDD RSTTOP tdc_hd__buf_1
XBRANGEQ RANGEQC VSS VSS VDD VDD RANGE_Q tdc_hd__buf_1
XBRP6 RPC6 VSS VSS VDD VDD RP6 tdc_hd__buf_2  $ bit 6 driver input, about 25 fF
XBRN6 RNC6 VSS VSS VDD VDD RN6 tdc_hd__buf_2
XBRP5 RPC5 VSS VSS VDD VDD RP5 tdc_hd__buf_2
XBRN5 RNC5 VSS VSS VDD VDD RN5 tdc_hd__buf_2
XBRP4 RPC4 VSS VSS VDD VDD RP4 tdc_hd__buf_1
XBRN4 RNC4 VSS VSS VDD VDD RN4 tdc_hd__buf_1
XBRP3 RPC3 VSS VSS VDD VDD RP3 tdc_hd__buf_1
XBRN3 RNC3 VSS VSS VDD VDD RN3 tdc_hd__buf_1
XBRP2 RPC2 VSS VSS VDD VDD RP2 tdc_hd__buf_1
XBRN2 RNC2 VSS VSS VDD VDD RN2 tdc_hd__buf_1
XBRP1 RPC1 VSS VSS VDD VDD RP1 tdc_hd__buf_1
XBRN1 RNC1 VSS VSS VDD VDD RN1 tdc_hd__buf_1
XBRP0 RPC0 VSS VSS VDD VDD RP0 tdc_hd__buf_1
XBRN0 RNC0 VSS VSS VDD VDD RN0 tdc_hd__buf_1

* estimated wire loads
* The array's own wiring comes from its extraction, so only the nets between blocks are here.
CWTOPP TOPP VSS 10f  $ array edge to the comparator inputs, 50 um
CWTOPN TOPN VSS 10f
CWUP UP VSS 10f  $ PFD to steering and controller, 100 um
CWDN DN VSS 10f  $ PFD to steering and controller, 100 um
CWPH PH VSS 5f
CWSAMPLED SAMPLED VSS 10f  $ PFD to controller, 150 um
CWARM ARM VSS 10f
CWRSTTOP RSTTOP VSS 15f  $ controller to the three reset switches
CWRANGEQ RANGE_Q VSS 10f
CWCLKC CLKC VSS 10f
CWRSTN RST_N VSS 10f  $ pin to the comparator's well switch, 100 um
CWVALID VALID VSS 10f
CWOUTP OUTP VSS 5f
CWDLY DLY VSS 5f
CWENDIN ENDIN VSS 5f
CWENDA ENDA VSS 5f
CWENDD ENDD VSS 5f
CWVBP VBP VSS 20f  $ bias line to the four delay cells, 200 um

.ends tdc
