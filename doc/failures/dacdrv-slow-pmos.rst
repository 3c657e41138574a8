Bottom-plate drivers too slow at the slow corner
================================================

The output PMOS of a driver has only VREF (1.2 V) as gate drive. With 12 um for the
64-unit bit it gave about 18 uA/um at ss and -40 C, so bit 6 took 3.7 ns to settle and
the DAC bench read a step error of 7.4 LSB from unsettled plates.

Fix: 1 um of output PMOS per unit (64 um for bit 6). Bit 6 now settles to 0.1 LSB in
1.40 ns at slow, and the dac bench gives 0.33 LSB there (schematic).
