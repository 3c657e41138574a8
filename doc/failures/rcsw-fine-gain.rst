Fine range short of codes at the fast corner
============================================

With the resistors set for tau = 2.5 ns (fine) and 10 ns (coarse) at tt, +-1 ns at the fast
corner reached only 107 codes from mid-scale in the fine range against 121 in the coarse one
(frontend bench, ff, 1.98 V, 125 C, schematic). The PFD pulse keeps the lagging switch on
for 250 to 470 ps at the gate over the corners, and the charge left on the RPF node adds
about 80 ps more, so t_rst is far above the 70 to 150 ps of the design values. That lowers M
by e^(-t_rst/tau), four times more in the fine range than in the coarse one.

Fix: the fine resistor is shorter, so that both ranges read about 123 codes at +-FS at the
fast corner. Tau is about 2.2 ns (fine) and 11 ns (coarse) at tt, and every code gained this
way also counts at slow.
