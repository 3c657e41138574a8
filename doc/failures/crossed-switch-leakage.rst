Charging switches leak at 125 C and low supply
==============================================

At ff, 125 C and 1.62 V both plates climb together at about 20 uV/ns from the moment the
reset opens until the next sample, while the difference between them stays within 1 uV.
With a 50 ps maximum step the speed bench leaves them 0.75 mV above VSS 1 ns before the last
sample, against 0.5 mV for the plate residue. At the deck's own 1 ns step the injection error
of the reset release is added to the drift, and three runs read 0.93, 0.52 and 0.44 mV as the
comparator and the array changed. With the resistors and capacitors low as well the bench
read 1.38 mV (schematic, extracted array, ``signoff sim`` of the speed bench at crossed
corners, seed 1, no mismatch, and plain ngspice on its deck for the 50 ps step).

An operating point of ``tdc_rcsw`` alone at ff and 125 C, with UP, DN and RSTTOP low and
the plates held at 0 V, gives 48 nA out of each plate terminal at VDD = 1.62 V, 8.6 nA at
1.71 V, 2.4 nA at 1.8 V and 1.3 nA at 1.98 V. At 1.62 V the fine switch (XSPF) carries
38 nA and the coarse switch (XSPC) 8 nA of it. These low-Vt PMOS switches have their sources
and wells on VREF, so an off gate at VDD is only 0.42 V above the source at the lowest
supply, and at 125 C that is not enough to turn 220 um of low-Vt width fully off. The locked
fast corner runs at 1.98 V and does not see it.

Not fixed yet. A wider off margin is needed on the switch gates (for example the well on
VDD, or a longer or standard-Vt device if the slow corner allows it). Note that at a lower
sample rate the common-mode drift grows with the idle time, and a start level of V0 on both
plates scales the charged difference by (VREF - V0)/VREF.
