Array wiring coupling into the top plates
=========================================

The first drawn array had its bottom-plate tracks on met2 in the gaps between columns,
each running only as high as the last unit of its bank, and a column pitch of 8 um. The
extracted dac bench read a step error of 0.319 LSB at tt, against 0.102 LSB for the
schematic (`signoff sim signoff/tdc_carray.toml dac --corner tt --samples 0`, extracted
and with `--schematic`). The extraction showed why: every bank coupled to its own top
plate by 0.38 to 0.46 fF per unit, more for the small banks, because a track's length does
not follow its bank's size. The last fingers of each column also reached within 2 um of
the next column's met4 strip, which coupled each bank to the other side's top plate by up
to 0.5 fF.

Fix: the tracks moved down to met1 under a VSS met2 sheet that covers each gap, with holes
only at the landing pads. Every finger crosses the whole gap so that each unit brings the
same fringe, the column pitch keeps finger ends more than Magic's 8 um side halo from the
next strip, and the trunks sit the same distance beyond the end rows. The extracted coupling
is now 0.357 to 0.362 fF per unit for every bank, with no coupling to the other side, and
the extracted dac bench reads 0.056 LSB at tt, 0.223 at slow and 0.016 at fast
(`signoff run -j 2 signoff/tdc_carray.toml`, no mismatch).
