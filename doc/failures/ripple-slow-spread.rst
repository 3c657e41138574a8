Ripple spread of two codes at the slow corner
=============================================

With 50 mV pp of 23 MHz square ripple on VDD through the bench package, 16 conversions of a
fixed 0.5 ns input read 155 to 157 at the slow corner, a spread of 2 LSB against the limit of
1 (schematic, sign-off run of the ripple bench at slow). At fast the spread is 1 LSB. At
slow one code spans about 2.3 LSB of time, so the spread corresponds to about 2 ps of
ripple-dependent timing, or a code boundary lying near the fixed input.

Not fixed yet. The cause has not been separated between the edge path (input buffers and
steering on the filtered supply), the delay of the switch turn-on, and the comparator's
supply sensitivity.
