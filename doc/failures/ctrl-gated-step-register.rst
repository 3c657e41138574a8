Gated step register stopped the flow
====================================

To clock each half of the step register on only four VALID edges, VALID passed an AND gate
for each half, enabled by step[4] through a latch that is open while VALID is low. Yosys
built the enable latch from dlxtn_1, the cell that the flow's constraints take for a code
latch, so the decision clock was also put on the gate's own latch, which VALID drives
directly. The logic bench passed, but OpenROAD crashed with signal 11 in repair_timing after
clock tree synthesis (make flow).

Fix: none yet. The change was taken back, so the step register still clocks all eight
flip-flops on every VALID (about 18.6 uW at tt in the split on the speed bench). A kit
clock gate (dlclkp) kept out of the code latch filter is the next thing to try.
