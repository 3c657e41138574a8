Ripple spread at the slow corner
================================

With 50 mV pp of 23 MHz square ripple on VDD through the bench package, 16 conversions of a
fixed 0.5 ns input read 154 to 157 at the slow corner, a spread of 3 LSB against the limit
of 1. At fast the spread is 0 (schematic, clean-clone sign-off run). An earlier run, before
the PFD keepers, gave 2 at slow and 1 to 2 at fast. At slow one code spans about 2.3 LSB of
time, so the spread corresponds to a few ps of ripple-dependent timing, or to a code
boundary that lies close to the fixed input.

Later revisions brought the spread to 1 at slow. With the sampling windows resolved, the
remaining path was found in the DAC rather than in the edge path: the small bits had not
settled by the next comparator clock at slow, so their decisions followed the controller's
supply (the failure note on the small DAC bits, and attempt 5 on the ripple row in the
attempts note).
