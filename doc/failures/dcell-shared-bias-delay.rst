Delay cells slower on the shared bias
=====================================

With one bias for the four cells, the one-period cell read 2.84 ns at tt and 3.46 ns at
slow in the startup bench, against 2.61 and 3.24 ns with a bias in each cell. Each cell's
switch used to kick its own small bias node and speed its own ramp. On the shared line, with
the other cells' gates and the line's decoupling, that kick is diluted, so every cell lost
the same 0.2 ns whatever its length.

Fix: the base width of the trim gate went from 0.65 to 0.46 um, which takes a fixed time off
every cell and keeps the 2.55 um step for each further period. The one-period cell then
read 2.614 ns at tt (schematic, startup bench).
