Hold check of the last code latch against the wrong OUTP delay
==============================================================

The flow gave OUTP one minimum input delay against VALID for all eight code latches, a
delay-cell period at fast (2.68 ns). That is right after decisions 1 to 7, where DLY drops
CLKC a period after VALID and OUTP falls 3.0 ns after VALID at the earliest. After the
eighth decision step[8] drops CLKC at once, and OUTP falls 0.665 ns after VALID at fast
(fine, coarse and speed benches, schematic, clean-clone run of commit 6a30807, read by
``tools/outp_hold.py``). The hold check of that latch (code[0]) therefore read 2.32 ns of
slack at fast (``make flow`` on commit cb8ddb0) where the real margin is a few hundred ps.
A fixed delay against VALID does not fit both corners. With 0.665 ns the check fails at
slow, where the latch closes about 1.3 ns after VALID, and the slow figure (1.320 ns) is
optimistic at fast.

Fix: the eighth latch is timed from its own closing edge. OUTP gets a second minimum input
delay of 0.18 ns against the latch-enable clock, the shortest fall of OUTP after CLKC at
the comparator (0.183 ns at fast in the same run), and each latch keeps one hold check
from OUTP. ``make flow`` reads 0.35 ns of hold slack on that latch at fast and 0.78 ns at
slow.
