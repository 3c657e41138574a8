Wrong sign when the second edge arrives just ahead of the time-out
==================================================================

A lone first edge is closed by a time-out from PH, and the controller took the sign of the
forced result from UP. When the second edge arrived within t_rst before the time-out, UP
and DN were both high, and a lone STOP read as 255 with OVR. In the logic bench (RTL, seed 1)
DN rose at 6370.574 ns, START followed at 6377.255 ns and TIMEOUT at 6377.313 ns, before
SAMPLED, and DOUT was loaded as ff where 00 was due. It happened in all 36 such cases of 4,000
conversions. A rerun with the first fix then found one case where TIMEOUT and SAMPLED rose
in the same instant and UP and DN were already low.

Fix: DN now enters the controller, and the time-out forces a result only when UP and DN
are not both high and SAMPLED is low. Otherwise the sample is converted like any other. It
lies beyond full scale, so it reads 0 or 255 with OVR by its own sign. A residual window
remains between UP and DN falling and SAMPLED rising inside the PFD, which only a first-edge
latch in the PFD would close.
