PFD node lost by leakage at 125 C
=================================

With the first TSPC flops, a flop whose clock was still high when ARM rose kept its output
node high only by its own capacitance. At the fast corner (125 C) leakage through the
evaluation stack discharged that node within tens of ns, so UP or DN rose with no input
edge. The edges bench at fast showed two faults: a lone STOP gave two forced conversions
instead of one, and after RST_N in a sample the converter produced code 108 without OVR from
a phantom sample (schematic, sign-off run of the edges bench at fast).

Fix: the same weak keeper that holds the output through a short STOP pulse (see the note on
short STOP pulses) holds the node high against leakage. The edges bench is rerun at every
corner by ``signoff run``.

A first keeper on the output node alone was not enough. With the clock still high after a
reset, the arming node (XU, XD) floats low and leaks upward at 125 C, so the flop later fired
with no edge. The coarse bench at fast then read 246 for a -1.27 ns sample and the edges
bench at fast had three faulty cases. A second weak keeper, two series NMOS gated by the
output node and the clock, now holds the arming node low in that state only. With both
keepers the edges bench gives no faulty case at slow and at fast (schematic, ``signoff sim``
of the edges bench at each corner). The keeper adds about 15 ps to t_rst at tt.
