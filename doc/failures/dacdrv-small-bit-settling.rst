Small DAC bits unsettled at the slow corner
===========================================

At slow the last two decisions of a conversion were taken before the DAC had finished its
step. Read just before the next comparator clock, the two-unit step of bit 1 had moved the
plate difference by 1.80 to 1.82 codes and the one-unit step of bit 0 by 0.54 to 0.70 codes (fine and
coarse benches of the clean-clone run of commit 6a30807; tt and fast were within 0.07 code).
The plates were still moving while the comparator integrated, so a decision whose residue lay
within a few tenths of a code of its threshold depended on when the clock came. That made
the code of a fixed delay follow the controller's supply: a 50 mV step on the supply of the
controller and its buffers alone, 0.5 ns before a sample at slow, turned 170 into 169 at a
held difference of +42.20 codes, while the same step on the comparator, the PFD, the DAC
drivers or the delay cells alone left the code at 170. This is how the ripple bench at slow
read 169 twice among 170s.

The cause was the drivers' sizing. Their output PMOS was 1 um per unit, so bit 6 had 64 um for
its 64 units, but each bottom plate also carries its extracted wiring, 90 to 460 fF, which
does not shrink with the bit. Bit 0 drove one 8 fF unit and 89 fF of wiring through 1 um.

Fix: bits 2, 1 and 0 have 8, 5 and 4 um of output PMOS (NMOS a third), about 20 fF a micron
of plate and wiring, against 32 fF a micron for bit 3 as before. A four-conversion copy of
the ripple deck at slow without ripple (plain ngspice, schematic with the array extracted)
then read every step within 0.033 code of its units, against 0.30 code before, for 0.55 uW
more at slow. The fine and coarse benches print the worst step of each run as settle_codes,
and the rows dac_settling and dac_settling_coarse hold it to 0.1 code at every corner.
