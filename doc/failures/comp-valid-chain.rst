VALID chain too slow
====================

The first VALID delay used L = 1 um inverters and came 1.27 ns after OUTP. Fix: L = 0.3 um,
which gives 238 ps at fast and still leaves the flip-flops their setup time.
