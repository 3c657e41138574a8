Power over the limit after the review fixes
===========================================

The fixes for C1 to C5 took the fine bench at tt from 240 uW to 334 uW against the 300 uW row
(schematic, ``signoff sim signoff/tdc.toml fine --corner tt --samples 0``). Splitting the
supply by block in a three-conversion copy of that deck gave the comparator 101 uW, the
controller 54 uW, seven delay cells 47 uW, the PFD with the switch drivers 40 uW, the new
controller buffers 22 uW and VREF 64 uW. The comparator's pair had grown to 99 um2 a side
and its tail is now emptied to VSS in every reset, and each delay cell carries its own
bias of about 5 uW.

Fix: the time-out chain of three delay cells became one cell of three periods and the end
chain of two cells one cell of two periods, with a wider trim gate, so four biases remain.
The comparator's pair went to L = 1 um and its tail to 6 um, and the buffers that drive a
single small gate went down to buf_1. The same bench then read 295.4 uW at tt, with the
comparator at 80 uW and the delay cells at 31 uW in the split. The margin is small, and the
comparator is still above the plan's 60 uW (see the note on the weak tail).
