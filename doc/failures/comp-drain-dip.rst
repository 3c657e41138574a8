Input-pair drains dip below VSS
===============================

The input pair is large for offset (24 x 1.5 um each). At the start of each evaluation it
draws part of its channel charge from its drains, which dip to -0.6 to -0.8 V until the
reset devices' junctions clamp them. This costs decision time, and the channel charge drawn
from VDD each decision is most of the comparator's power (121 uW at 90 M decisions/s at
tt, against a plan of 60 uW).

Partly fixed. After the decision the tail kept the pair at full gate drive with its drains
at VDD, so the channel filled completely every clock phase. A second tail device, gated by
the decided outputs, now cuts the tail supply once either output has flipped. With a
66 um2 pair this took the comparator from 182 uW to 102 uW at tt (scratch runs of the
comparator bench, schematic, no mismatch). The pair was then enlarged to 99 um2 for offset,
and the comparator drew 127 uW at tt, still twice the plan. With the pair at 66 x 1 um and
a 6 um tail it draws 100 uW at tt, 71 uW at slow and 221 uW at fast, and the drains average
0.1 V during integration at tt (``signoff sim signoff/tdc.toml comparator --samples 0`` at
each corner, schematic).
