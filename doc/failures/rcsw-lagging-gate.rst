Lagging switch opened before it was fully on
============================================

To shorten t_rst, every stage of the gate drivers was made strong on the opening edge and
weak on the closing one. The lagging switch's gate then crossed 0.6 V only as the PFD reset
arrived, and the switch opened at about 90% of its full channel charge. It returned less
charge to its plate than the leading switch, which reads as a step of about 5 mV (11 ps) in
the plate difference at zero delay. The frontend bench at tt showed a fine fit residual of
0.99 LSB and a fitted tau of 1.95 ns where the plate's own curve gave 2.5 ns.

Fix: balanced drivers with a 24 um pull-down, so the lagging gate reaches VSS (-15 mV at tt)
well before the reset. The step fell to about 0.6 mV and the fit residual to 0.21 LSB
(frontend bench, tt, schematic). t_rst is longer again and stays set by the PFD pulse.
