Supply ripple on the floating plates
====================================

With the supply ripple on, both top plates moved by up to 1.6 mV at slow and 2.0 mV at fast
while they floated between the top-plate reset and the next sample, against the 0.5 mV of
the plate residue row (ripple bench, clean-clone sign-off run of commit 2f2107e). The
difference between the plates stayed under 25 uV, so the codes were not moved, but the
plates did not start each sample from VSS.

The path was the comparator's input pair. Its n-well sat on VDD, and with the tail and drains
pulled to VSS in reset the 66 um2 devices are off, so their gate-to-body capacitance joins
each plate straight to the supply. A short run of the comparator alone at ss and -40 C, with
2.7 pF on each input and 50 mV and -100 mV steps on VDD, moved each plate by 1.7 mV and
-3.4 mV (3.4% of the step). That run, and the two below, were plain ngspice decks of the
comparator's schematic made for this check and not kept in the project. The same run with the well on a clean 1.2 V source did not move
the plates at all.

Fix: the pair has its own n-well, fed from VDD through about 95 kohm of res_high_po and held
by 5.7 pF of MIM (tau near 0.5 us). The well keeps the DC level it had, so the pair's
threshold and offset are unchanged, and the same steps now move the plates by 0.04 mV. The
well was first put on VREF, which also stops the coupling, but every decision then drew up
to 1 mA peaks from VREF through the junctions of the pair, and VREF also drives the raised
bottom plates while the comparator integrates.
