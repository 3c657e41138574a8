Comparator stalls with standard-threshold PMOS
==============================================

At ss, -40 C and 1.62 V the pfet_01v8 threshold is about 1.09 V. With both inputs near
0.65 V the input pair was subthreshold, and the latch stalled at 0.58 V with no decision.

Fix: pfet_01v8_lvt for the input pair and the latch PMOS (|Vt| 0.32 to 0.57 V).
