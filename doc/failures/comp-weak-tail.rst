Weak tail misses the slow decision time
=======================================

The tail current sets the pair overdrive during integration, and with it most of the charge
the comparator draws per decision, so we tried a weaker tail to cut the power. A 3 um tail
with a 66 x 1 um pair draws 85 uW at tt but gives no decision at slow with the inputs at
0.65 V, because the tail then has to reach about 1.2 V of a 1.62 V supply through a device
in triode. At 4 um the slow decision takes 4.06 ns and at 5 um 3.59 ns, against 3.5 ns.

Fix: the tail is 6 um (3.27 ns at slow, 100 uW at tt). The weak tail cannot give both the
power and the slow decision time, and below about 90 uW at tt the comparator needs another
way to lower the pair's charge. These were plain ngspice runs of the comparator bench on the
decks that ``signoff sim signoff/tdc.toml comparator --samples 0`` writes, at tt and slow,
with only the netlist swapped (schematic, no mismatch).

Tying the pair's body to the tail, with a kit pw2nd diode standing in for the well, drew
more (187 uW at tt) and doubled the kickback with the plates 0.5 V apart, so it was dropped.
