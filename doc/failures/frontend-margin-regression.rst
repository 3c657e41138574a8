Margin at slow bought with two met rows
=======================================

The local VREF reservoir and the shorter fine strips (attempts 1 and 2 on the margin of the
fine row at slow) were kept on the frontend bench's figures alone: its error before
quantization and its pass fraction over the code grid's phase. The whole converter then met
the slow row (1.089 LSB), but the project's CI run on commit 358109e missed two rows that the
design before met: two of the five mismatch seeds at tt read 1.654 and 1.754 LSB, and the
model's SNDR at slow read 43.879 dB against 44 (schematic with the extracted array; the SNDR
is a model figure on that run's block runs). Both were repeated with ``signoff sim`` on that
commit.

Cause: the frontend bench's pass fraction comes from a 20 ps deck whose held differences
miss their converged values by up to 0.13 code, and it says nothing of the mismatch seeds or
of the model's SNDR. On the whole converter's own held differences the seeds pass at 0.66 to
1.00 of the grid's phases with the change and at every phase without it, and the reservoir
alone takes M at slow from 270.6 to 249.8 and the model's SNDR there to 43.892 dB.

Fix: both changes reverted (commit ac5b443), with the map constants 272 and 313 again. The
attempts note, margin section, gives the figures and runs; a change to the front end is now
judged on the whole converter's held differences at every corner and in the seeds, and on
the model bench, before it is kept.
