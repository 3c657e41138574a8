Charging switch leaves its linear region at slow
================================================

The first fine switch was a 60 um pfet_01v8 at L = 0.15 um. Its gate drive is VREF alone, and
at ss and -40 C it saturated. In a DC run of the switch with an 880 ohm load it took 38% of
the path with the plate at 0 V and 21% at 0.7 V (schematic, ss, -40 C). The path resistance
then depends on the plate voltage, which bends the charging curve, and tau at slow came out
1.66 times the typical one instead of 1.34.

Fix: pfet_01v8_lvt at L = 0.35 um. In the same DC run a 120 um lvt switch took 6.2% (tt),
6.6% (slow) and 6.3% (fast) of the path from 0 to 0.7 V, nearly flat with the corner, where a
180 um pfet_01v8 ranged from 3.3% to 8.1%. The fine switch is 180 um and the coarse one 40 um.
