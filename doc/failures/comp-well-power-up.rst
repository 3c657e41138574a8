Comparator well at power-up
===========================

The comparator pair's n-well was fed from VDD only through its ripple filter (about 95 kohm
and 5.7 pF, a time constant near 0.5 us). After a 10 ns VDD ramp it lagged for microseconds,
and at slow it was still at 0.41 V when conversions started 0.2 us later, so the tail's
junction to the well was forward biased by 0.68 V in the first decisions (E2 in the design
review). No bench powered the converter up, so nothing showed it.

Fix: a PMOS of 10 um from VDD to the well, whose gate is RST_N, holds the well on VDD while
RST_N is low, and RST_N is held low from the start of the ramp. Alone with the well at 0 V
it charges the well to 63% in 6 ns at ss, -40 C and 1.62 V. With RST_N high it is off and
the filter works as before. Its drain junction adds a little coupling from VDD to the well,
so the filter resistor went from 200 um to 210 um. With the comparator in reset and 2.7 pF
floating on each input, a 50 mV VDD step moves each plate by 0.095 mV within 30 ns, against
0.098 mV before, and a -100 mV step by -0.090 mV before and after (ss, -40 C, 1.62 V; a plain
ngspice deck of the comparator's schematic made for this check and not kept).

The powerup bench now ramps VDD from 0 V in 10 ns and in 1 us and releases RST_N 0.2 us
later. The well's junctions are forward biased by at most 182, 224 and 161 mV at tt, slow
and fast, each time during the fast ramp before RST_N is released, and every conversion
reads the settled code (``signoff sim signoff/tdc.toml powerup --corner C --samples 0`` on
commit 53319d0, schematic with the extracted array). Other junctions of the converter still
miss the bench's 0.3 V (the failure note on junctions around power-up).
