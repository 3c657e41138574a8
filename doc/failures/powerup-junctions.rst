Junctions forward biased around power-up
========================================

The powerup bench judges every MOSFET's source and drain junction against its body, and the
limit of 0.3 V is missed at tt (625 mV), slow (658 mV) and fast (666 mV) on commit 53319d0
(``signoff sim signoff/tdc.toml powerup --corner C --samples 0``, schematic with the
extracted array). The
comparator well is not among them. A copy of the slow run that wrote every node (a plain
ngspice run of the bench's deck, not kept) named the junctions below. At tt and fast the
worst junction is again an NMOS node below VSS about 52 ns into a sample period, like the PFD
nodes at slow.

.. list-table::
   :header-rows: 1

   * - Junction
     - Forward bias
     - When
   * - PMOS of the charging-switch gate drivers in ``tdc_rcsw`` (outputs pfg, nfg, pcg and
       ncg) against VDDF
     - 626 to 658 mV
     - end of the 10 ns ramp, while VDDF lags VDD behind 260 ohm and 120 pF
   * - controller cells' internal PMOS nodes against VDD (for example x51, x47)
     - 493 to 538 mV
     - during conversions, about 9 ns after the input edges
   * - NMOS nodes below VSS in ``tdc_pfd`` (xuk, xdk) and in controller cell x50
     - 498 to 514 mV
     - at the end of a conversion, about 52 ns and 75 ns into the period
   * - controller cells' internal nodes against VDD
     - up to 513 mV
     - start of the second ramp, with charge left from the power-down

The first case is a power-up effect of the PFD's filtered supply: the drivers' outputs are
held above VDDF while it charges. The second and third occur in settled conversions as well,
so they are not power-up effects. Their time steps are at most 100 ps there, and no rerun
at a finer step has been made to tell a real overshoot from a step artefact. The last one
comes from the bench: the second ramp does not start from a converter at 0 V, because the
internal nodes keep about 0.5 V on their junctions through the rest after the power-down.

Not mended. The PFD's filter is being resized (E3 in the design review), which will change
the first case. The bench should give each ramp a start from 0 V of its own, for example
two decks, before the row can be judged on the second ramp.
