First sample on a random range after power-up
=============================================

The range register was clocked by ENDD alone, on the assumption that ENDIN, held high in
reset, would give ENDD a rising edge there. When the supply is already up in reset, the
operating point has ENDIN and ENDD high from the start, so there is no edge. The first
sample then ran on whatever range the register came up in. The coarse bench at the fast
corner showed it: its first sample (-3.8 ns) was taken on the fine resistors, read code 0 with
OVR and gave an endpoint error of 11.9 LSB, and its RNG output was low (schematic, sign-off run
of the coarse bench at fast).

Fix: RST_N low now loads RANGE into the register asynchronously (a flip-flop with set and
reset, sky130_fd_sc_hd__dfbbp_1), and ENDD still loads it at the end of every conversion.
The register is now written with one asynchronous load of RANGE, which read_slang accepts,
and synthesis turns it into the same flip-flop with set and reset.
