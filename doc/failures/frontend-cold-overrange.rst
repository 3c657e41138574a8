Over-range inside the range with fast transistors
=================================================

The gain was set at the three signed-off corners, where +-full scale at fast (ff, 1.98 V,
125 C, R and C low) held 122 steps of the DAC from mid-scale in the fine range and 123 in
the coarse one, against the 127 that still convert. At ff and -40 C the resistor body is
8% lower (+0.514e-3/K), and at 1.98 V the fine t_rst is 125 ps shorter than at 1.62 V, so
the ends bench read 131.6 steps (fine) and 132.8 (coarse) at ff, -40 C and 1.98 V, and 131.2
(coarse) at 1.62 V (``signoff sim signoff/tdc.toml ends --corner fast --samples 0``,
schematic with the extracted array). Through the half-scale samples the charging curve
passes 127 steps at 0.95 ns (fine) and 3.77 ns (coarse), from where the converter reads
255 or 0 with OVR. The gain falls as the temperature rises, and the same bench with fast
transistors at 27 C (run outside CI on commit 50ff5e0, ``--at temp=27 --at vdd=V``) still
read 129.5 coarse steps at 1.98 V, 128.9 at 1.8 V and 128.1 at 1.62 V, and 128.5 fine steps
at 1.98 V; at 60 C 127.7 and 127.1 coarse steps at 1.98 and 1.8 V; at 90 C and
1.98 V (the only supply run there) 125.8.

No bench crossed the supply and temperature of one corner's process, so none saw it. The
ends bench now does, at every corner (``range_ends``).

Not mended. Between slow and ff at -40 C and 1.98 V the gain spreads 1.70 to 1 (fine) and
1.74 to 1 (coarse), the spread of R and C over their corners with the supply's effect on
the fine t_rst on top. The slow corner's rows sit on their quantization floor: its fine
model SNDR (44.28 dB against 44, an ideal quantizer 44.52; model, clean-clone run of commit
441bbfe) leaves room for about 1.5% less
gain where 4% would be needed, and a coarse resistor long enough for the row (62 um) lost
the coarse linearity row at slow (1.584 LSB, schematic, signoff sim of the coarse bench with
that change). The changes to the PFD's reset loop tried so
far moved the gain at slow and at ff together (the attempts note, range_ends). The
converter therefore reads over-range inside its ranges with fast transistors at 60 C and
below, at -40 C beyond +-0.95 ns (fine, 1.98 V) and +-3.77 ns (coarse), as the datasheet
says, and the row stands on the pending list.
