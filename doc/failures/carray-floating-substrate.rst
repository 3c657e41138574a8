Array substrate left floating
=============================

The drawn array had no substrate tap, so Magic put every shape's capacitance to the
substrate on a node of its own, `untied_substrate`, instead of on VSS. The extraction
(`signoff run -j 2 signoff/tdc_carray.toml`, netlist in build/signoff/tdc_carray/netlists)
held 19 capacitors to that node, among them 96.4 fF from TOPP, 98.0 fF from TOPN and
570 fF from VSS. In silicon the substrate under the array is VSS, and a floating node there
would couple the two top plates to each other and to the bottom plates through a path that
does not exist. The dac bench was not misled only because signoff ties that node to node 0
with 1 mOhm and the bench puts VSS on node 0. The layout still needs its own tap.

Fix: a p+ tap ring now surrounds the array 1 um outside everything else drawn, with licon,
li, mcon and met1 over it, and the VSS trunk runs out to it on both sides. Magic now names
the substrate VSS and no `untied_substrate` is left. TOPP and TOPN see 180.1 and 180.9 fF to
VSS, against 178.1 and 179.6 fF to VSS and the floating node together before, and the
area grew from 48,013 to 49,629 um2.
