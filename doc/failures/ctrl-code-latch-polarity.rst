Code latches mapped with the other enable polarity
==================================================

Written as ``if (made[k-1] & ~step[k])``, the new code latch enable made Yosys map seven of
the eight latches to dlxtp_1, with an active-high GATE. The flow's constraints put the
decision clock on the GATE_N pins of dlxtn cells and cut the paths through their outputs,
so those seven latches would have lost both.

Fix: the enable is written as the complement of ``step[k] | ~made[k-1]``, which keeps all
eight latches on dlxtn_1 with the hold condition on GATE_N. Seen in the synthesis
statistics before the flow was run.
