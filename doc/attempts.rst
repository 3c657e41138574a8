Attempts on unmet rows
======================

A row that stays missed is attempted three times before it can be reported out of reach.
Each attempt below gives the change, the figure and the run. All figures are from the
schematic (transistors; the array extracted once it was drawn).

linearity_fine and linearity_coarse at slow
-------------------------------------------

The plan's analysis (D2 in the design review) expects this row at or over the limit: with
no time reference on chip, the RC product spreads 1.8:1 over the corners, and at slow
+-0.95 ns can use only about +-65 codes at best. Quantization and the endpoint fit alone
then give a median worst error of 1.46 LSB.

1. First cut. Fine 5.711 LSB, coarse 5.746 LSB (clean-clone sign-off run of commit
   0c2db82). The fine switch saturated at ss and -40 C (tau 1.66 times typical, +-51
   codes), and the top plates kept up to 43 mV from the previous sample.
2. Low-threshold switches that stay linear, the driven top-plate reset with two delay-cell
   periods, the comparator's tail held in reset, map constants from the frontend bench
   (fine 264, coarse 313). Fine 2.372 LSB at slow with codes 54 to 201, +-73.5 codes, and
   1.495 LSB at tt (``signoff sim signoff/tdc.toml fine --corner slow|tt --samples 0``,
   commit a61758c with the rcsw of that afternoon). The slow codes step by 13 across zero
   delay where their neighbours step by 8 to 11, and the errors are negative on the
   negative half and positive on the positive half: a step at zero delay of about 1.2
   codes a side. No single map constant between 240 and 290 brings the slow row under
   1.9 LSB with these codes.

ripple at slow
--------------

1. First cut. Spread 3 codes at slow (154 to 157), 0 at fast (clean-clone sign-off run of
   commit 0c2db82).
2. The driven top-plate reset (C1) and the filtered supply for the range steering. Spread 2
   at slow, 169 to 171 (``signoff sim signoff/tdc.toml ripple --corner slow --samples 0``,
   1 ns maximum step, on the revision of the afternoon's first integration). The same deck
   with the ripple source set to zero also reads 169 to 171, and so do four copies that put
   the ripple on the supply of one block alone (the PFD, the comparator, the controller with
   its buffers and drivers, or the delay cells) and a clean package on the rest. The spread
   left is therefore a sample-to-sample variation of one code at slow that the ripple does
   not cause. The same variation shows in the edges bench, where the first 0.5 ns sample and
   its repeat after a RST_N pulse differ by one code at tt and at slow.
