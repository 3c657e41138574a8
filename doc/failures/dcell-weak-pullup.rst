Delay-cell start-up released too early
=====================================

The start-up pull-up was gated by vbn. At ss and -40 C it was almost off, so the kick
ended at about 1% of the bias current and the fast-ramp delay at the slow corner was
58.6 ns against the 10 ns of the start-up row.

Fix: the pull-up gate goes to VSS, which gives 0.4 to 0.5 of the bias current at every
corner, and a 4 x 4 um MIM capacitor from VDD lifts the kick node during a fast ramp.
The startup bench now gives 3.24 ns at slow (schematic).
