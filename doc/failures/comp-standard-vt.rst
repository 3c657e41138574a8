Comparator stalls with standard-threshold PMOS
==============================================

At ss, -40 C and 1.62 V the pfet_01v8 threshold is about 1.09 V. With both inputs near
0.65 V the input pair was subthreshold, and the latch stalled at 0.58 V with no decision.

Fix: pfet_01v8_lvt for the input pair and the latch PMOS (|Vt| 0.32 to 0.57 V).

The fix has a cost for offset. The PDK's mismatch coefficient is 10.9 mV um for
pfet_01v8_lvt against 5.9 mV um for pfet_01v8, so a 36 um2 low-threshold pair gives about
2.6 mV of offset sigma on its own, and the 1.5 mV target would need about three times the
area and power. The comparator bench's 30 seeds gave 3.0 mV in the first cut (schematic,
clean-clone sign-off run). The pair is now 99 um2 a side and the latch PMOS 20 um wide, and
the tail supply is cut after each decision to pay for the larger pair. The 30 seeds give
1.47 mV at a common mode of 0.3 V, 1.75 mV at 0.1 V and 1.30 mV at 0.6 V, with 127 uW at tt
(``signoff sim signoff/tdc.toml comparator --corner tt --samples 30``, schematic).
