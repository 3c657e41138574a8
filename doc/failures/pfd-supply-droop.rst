PFD supply droop between the two edges
======================================

After the charging switches grew to 180 um (C2), the fine map constant M came out at 273 at
tt and fast but 248 at slow, and t_rst at slow was 691 ps against 394 ps at tt (frontend
bench, ``signoff sim signoff/tdc.toml frontend --corner C --samples 0`` on commit a80a7f2,
schematic with the extracted array).
A 10% spread of M leaves about 0.7 LSB of error after the map at slow and fast before any
quantization.

The leading edge's switch driver charges about 0.5 pF of switch gate from VDDF, so the first
edge of a sample draws some 2 pC from the PFD's filtered supply. With 30 pF on VDDF that
was a droop of about 60 mV, and the lagging edge's flop, steering gate and driver then ran on
the drooped supply. At slow, where the gate drive has the least margin, the lagging switch
turned on late and t_rst grew by the same delay.

Fix: VDDF carries 120 pF (64 MIM units of 30 x 30 um) behind the same 260 ohm, so the droop
is about 17 mV and the filter's time constant is about 31 ns. The same frontend runs then
read t_rst of 359, 552 and 315 ps and M of 278, 265 and 277 at tt, slow and fast, and the
error after the map at a constant of 272 is at most 0.56 LSB over the three corners. It did
not change how far apart repeated samples of one delay read at slow (the attempts note on
the ripple row).
