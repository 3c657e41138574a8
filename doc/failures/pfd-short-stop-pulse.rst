Short STOP pulse cut the DN window
=================================

The first TSPC flops precharged their output node whenever the clock was low. A STOP pulse
shorter than the reset delay (a ringing switch node gives 0.35 ns pulses) therefore dropped DN
as soon as STOP fell, before the PFD reset, and the N plate charged for less time. The edges
bench at the slow corner read 157 for the ringing case against 155 for the clean 0.5 ns
sample (schematic, sign-off run of the edges bench at slow).

Fix: the precharge device is now a weak keeper gated by the flop's own output, so only the
reset pulls the node up again and UP or DN holds until the reset. A scratch run of
``tdc_pfd`` and ``tdc_rcsw`` with three 0.35 ns STOP pulses gives a plate difference within
0.13 mV (0.03 LSB) of a clean 50 ns pulse at tt (schematic).
