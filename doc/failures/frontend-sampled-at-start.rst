Front-end bench took no sample after the operating point
========================================================

The first frontend deck held ARM high from the start. The operating point can leave the PFD's
SAMPLED latch set, which holds both flops in reset, and in some runs the plates stayed at VSS
(fine range, +0.19 ns, tt, with a 20 ps or larger maximum step). With a 5 ps step the same
delay sampled normally, so the outcome depended on the simulator.

Fix: ARM starts low and rises at 2.5 ns, after RSTTOP has released the plates, as it does
after a reset of the converter. Every sample then charges the plates at every step size tried.
