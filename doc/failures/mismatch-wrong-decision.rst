One wrong decision in a mismatch run
====================================

In mismatch seed 5 of the fine bench at tt, the -63 ps sample read 104 where its neighbours
put it at 121, a jump of 17 codes that only a wrong decision at the 16-unit step gives
(schematic, clean-clone sign-off run). The other 15 samples of that seed lie within 3 codes
of the ideal. The same delay reads 121 at the nominal tt corner and in the other four seeds.

Not fixed yet. Candidates are a comparator decision that comes too close to VALID for the
controller's flip-flop with that seed's offset, and incomplete settling of the 16-unit plate
before the next comparison. The seed is fixed, so the fine bench's sample 5 reproduces it.
