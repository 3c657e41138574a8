Comparator stand-in in the DAC bench
====================================

The first stand-in for the comparator input was biased by a 100 uA current source. When
the plates were far apart the input device followed its own gate, which read as 0.62 LSB
of step error at tt. A stand-in held with its tail off let the tail node relax and couple
a drift into the top plate (0.20 LSB at fast).

Fix: the stand-in pair has its sources on VDD, as at the start of evaluation. Its gate
capacitance still changes as the plate rises, which is real and gives 0.10 LSB at tt and
0.33 LSB at slow of the dac bench's figures.
