Reset dummies at half size overshoot
====================================

The reset switches (12 um to VSS per plate, 6 um between the plates) leave part of their
channel charge on the floating plates when RSTTOP falls, a few mV without a cure. Dummies of
half the width (9 um per plate) turned on one stage later overshot. The plates were left at
+0.49 mV at tt and +0.80 mV at fast, against 0.5 mV, because more than half of the charge
of the fast-opening switches already goes to VSS.

Fix: 8.3 um dummies. A sweep of the dummy width in the frontend deck (fine range, +0.95 ns,
schematic) gave -81 uV at slow, 0 at tt and +110 uV at fast. The two plates match within
0.1 uV, because the equalise switch is still on while the reset switches open.
