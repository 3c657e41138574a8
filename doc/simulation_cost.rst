Simulation cost
===============

A whole-converter run is the unit of CI time. The fine bench at tt (16 conversions,
1.66 us of transient) took 15 min 38 s on one thread for the first cut (``signoff sim
signoff/tdc.toml fine --corner tt --samples 0``, schematic, with other simulations on the
machine). We measured where that time goes on a cut-down copy of the same deck, three
conversions (360 ns) at tt, and tried each lever on it.

Where the time goes
-------------------

.. list-table::
   :header-rows: 1

   * - Run (three conversions, first cut, tt)
     - Newton iterations
     - Timepoints (rejected)
     - Transient time
   * - as in CI (KLU)
     - 14,930
     - 2,966 (828)
     - 196 s
   * - a second, idle copy of the controller added
     - 14,790
     - 2,921 (817)
     - 357 s
   * - the same with ``bypass=1``
     - 14,526
     - 2,909 (796)
     - 275 s
   * - the same with the idle copy on its own ideal supply
     - 15,249
     - 2,987 (839)
     - 264 s

An idle copy of the controller's 1,250 transistors costs as much as the rest of the circuit
together, so the controller's cells set the cost of every Newton iteration. ngspice's
device bypass skips little of it, even on a quiet supply. Each accepted timepoint takes
about five iterations, and the steps during a conversion average 110 ps, set by the
activity of the circuit itself: with the package inductor replaced by a short, or with
400 pF of damped decoupling added on the die, the step count falls by only 11%.

Simulator options
-----------------

Each option was judged by the codes it gives as well as by its time. On the first cut the
three codes of the cut-down deck were 47, 55, 65.

.. list-table::
   :header-rows: 1

   * - Options added to ``klu``
     - Transient time
     - Codes
   * - ``bypass=1``
     - 165 s
     - 46, 56, 65
   * - ``bypass=1 trtol=10``
     - 152 s
     - 46, 56, 66
   * - ``bypass=1 trtol=15``
     - 131 s
     - 41, 47, 62
   * - ``bypass=1 trtol=10 reltol=2e-3``
     - 135 s
     - 0, 44, 44, 238 (a false conversion)
   * - ``bypass=1 trtol=15 reltol=2e-3``
     - 103 s
     - 29, 24, 29, 69
   * - ``bypass=1 trtol=15 rshunt=1e10``
     - 126 s
     - 73, 55, 65 (the first conversion late)
   * - ``bypass=1 itl4=30``
     - 192 s
     - 46, 56, 65
   * - ``bypass=1 abstol=1e-10``
     - 176 s
     - 46, 56, 65

Looser tolerances break the conversion outright, so they are not used. ``bypass`` and
``trtol=10`` move codes by one on the first cut, where decisions within a few mV of the
threshold depended on history in the comparator (C3 in the design review). Times in this
table carry about 15% of noise from other runs on the machine.
