Delay spread with an NMOS-starved stage
=======================================

The first cell discharged its timing node through an NMOS mirror and detected near Vtn.
The PTAT bias current rises 2.2 times from slow to fast, so t_d was 5.2, 3.3 and 2.6 ns
at slow, tt and fast.

Fix: the node is charged upward by a PMOS mirror and detected near VDD - |Vtp|. That
swing grows with VDD and falls with |Vtp| about as fast as the current rises, so t_d is
now 3.24, 2.61 and 2.67 ns (scratch runs, schematic). The price is a direct dependence of
t_d on VDD, which the ripple bench does not isolate.
