Input-pair drains dip below VSS
===============================

The input pair is large for offset (24 x 1.5 um each). At the start of each evaluation it
draws part of its channel charge from its drains, which dip to -0.6 to -0.8 V until the
reset devices' junctions clamp them. This costs decision time, and the channel charge drawn
from VDD each decision is most of the comparator's power (121 uW at 90 M decisions/s at
tt, against a plan of 60 uW).

Not fixed yet. Offset storage during reset or a charge-limited tail would let the pair
shrink. The power row is still met by the whole converter.
