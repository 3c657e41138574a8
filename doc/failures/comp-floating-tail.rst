Floating tail in reset moves the plates
=======================================

In the first cut only the pair drains and the latch were pulled to VSS in reset. The tail
floated and fell through the pair until it stopped near the higher gate plus a threshold, at
0.78 to 1.24 V over the common modes. How far it fell depended on how long the comparator had
been in reset, so the gate charge that the pair handed back to the floating plates changed
from one decision to the next. In the whole converter this moved the plate difference by
about 3 LSB in one run (C3 of the first-cut review).

The comparator bench now loads 2.7 pF MIM plates through kit switches, opens them 1 ns before
the clock and lets three decisions follow a long reset. With the first-cut comparator the
plate difference moved 0.12 to 0.14 mV over one decision at common modes of 0.1 to 0.6 V,
0.72 mV with the plates 0.5 V apart, and the common mode moved 0.67 mV (schematic, plain
ngspice run of benches/comparator.spice at tt with the first-cut netlist, no mismatch).

Fix: an NMOS pulls the tail to VSS together with the drains, so every terminal of the pair but
the gate sits at a fixed level at the end of each reset. The same bench then reads at most
5 uV at tt, 2 uV at slow and 11 uV at fast, and 8 uV with the plates 0.5 V apart
(``signoff sim signoff/tdc.toml comparator --corner tt|slow|fast --samples 0``, schematic).
