Plate residue decided by the time step
======================================

The speed bench missed the plate residue at ss with the passives low (0.607 mV) and at ff
with the passives high (0.584 mV), both at 1.8 V and 27 C. In both runs the plates were
within 20 uV of VSS and of each other until RSTTOP fell, and then stepped together by up to
0.9 mV, so the step came from the injection of the reset switches and their dummies. It was
not the same from one conversion to the next (0.03 mV after the second sample and 0.89 mV
after the third in one ff run), although the reset sequence is the same each time.

The deck's maximum step of 1 ns decides the charge that the reset edge leaves. With a
maximum step of 50 ps the same decks give 0.075 mV (ss) and 0.043 mV (ff), and codes within
one of the 1 ns runs. An earlier ff deck with only the print step changed from 50 to 20 ps
moved from 0.891 to 0.351 mV (schematic, extracted array, plain ngspice on the decks that
``signoff sim`` wrote, with their ``.spiceinit``).

No circuit fix is needed at these two corners. The residue rows of the whole-converter
benches carry about 0.5 to 0.9 mV of numerical error at a 1 ns step, so a pass or a miss
near the 0.5 mV limit means little until the reset release is simulated with a finer step.
A 50 ps maximum step over the whole speed deck took about twice as long.
