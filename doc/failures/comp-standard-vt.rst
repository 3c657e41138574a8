Comparator stalls with standard-threshold PMOS
==============================================

At ss, -40 C and 1.62 V the pfet_01v8 threshold is about 1.09 V. With both inputs near
0.65 V the input pair was subthreshold, and the latch stalled at 0.58 V with no decision.

Fix: pfet_01v8_lvt for the input pair and the latch PMOS (|Vt| 0.32 to 0.57 V).

The fix has a cost for offset. The PDK's mismatch coefficient is 10.9 mV um for
pfet_01v8_lvt against 5.9 mV um for pfet_01v8, so a 36 um2 low-threshold pair gives about
2.6 mV of offset sigma on its own, and the 1.5 mV target would need about three times the
area and power. The comparator bench's 30 seeds gave 3.0 mV in the first cut (schematic,
clean-clone sign-off run). The pair then went to 99 um2 a side (66 x 1.5 um) with a 20 um
latch PMOS, which gave 1.47 mV at a common mode of 0.3 V but drew 127 uW at tt. To bring the
power down the pair is now 66 x 1 um with a 6 um tail. The 30 seeds give 1.82 mV at 0.3 V,
2.12 mV at 0.1 V and 1.67 mV at 0.6 V, with 98 to 104 uW at tt
(``signoff sim signoff/tdc.toml comparator --corner tt --samples 30``, schematic).
