Switch resistance above the plan
================================

The first fine switch was a W = 30 um PMOS, estimated at 120 ohm. Its source is at VREF,
so the gate drive is only 1.2 V, and it measured 268 ohm at tt. The fine tau came out
near 3.3 ns instead of 2.5 ns.

Fix: W = 60 um for the fine switches (about 135 ohm) and 24 um for the coarse ones, with
the steering NANDs scaled to match. A PFD and switch test then gave tau near 2.6 ns on
2.7 pF (schematic).
