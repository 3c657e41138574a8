Ringing STOP read three codes low at slow
=========================================

After the switch drivers were made strong enough to keep the charging switches linear
(C2), the edges bench at slow read 168 for the ringing-STOP case where the first 0.5 ns
sample had read 171, against a tolerance of one code (schematic, ``signoff sim
signoff/tdc.toml edges --corner slow --samples 0``). The plate difference 1 ns after the
sample was already 5 to 10 mV lower than for the first sample, so the front end, not the
decisions, had moved. The drivers draw about 2 pC from the PFD's filtered supply at each
sample, which through the 700 ohm filter resistor held VDDF about 20 mV below its level at
power-up and made it move with each edge of the ringing STOP.

Fix: the filter resistor is 260 ohm (two 5.73 x 7 um strips), so tau is about 8 ns. The same
bench then read 170 for the ringing case and the first sample still read 171. The ripple
bench at slow reads 169 to 171 with or without the ripple on VDD, and whichever block's
supply carries it (runs with the ripple moved onto one block's supply at a time), so this
filter no longer sets the ripple spread.
