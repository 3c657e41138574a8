Map constant
============

The codes are mapped back to time downstream of the converter with

.. math::

   \Delta\hat t / \tau = -\operatorname{sign}(c)\,\ln(1 - |c|/M), \qquad c = \text{code} - 127.5,
   \qquad M = (C_T/C_u)\, e^{-t_{rst}/\tau}

and the endpoint fit removes tau, which only scales. M moves with t_rst/tau and with C_T/C_u
over the corners, so each range gets one fixed constant, taken midway between its typical
and slow values. The constants live in ``tdc/mapping.py``.

The values come from the ``frontend`` bench, which runs the PFD, the switches and
resistors, the extracted array, the drivers and the comparator (held in reset) as the load,
and fits a single exponential to the plate difference over the 16 delays of each range
(``signoff sim signoff/tdc.toml frontend --corner tt|slow|fast --samples 0``, seed 1,
schematic with the extracted array, on the revision with the 120 pF PFD supply filter):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - tau, fine / coarse (ns)
     - 2.29 / 10.76
     - 2.91 / 14.15
     - 1.73 / 8.15
   * - t_rst, fine / coarse (ps, tau ln(VREF/A))
     - 359 / 405
     - 552 / 475
     - 315 / 385
   * - C_T/C_u, measured
     - 325
     - 320
     - 332
   * - M, fine / coarse
     - 278.1 / 312.9
     - 264.5 / 308.9
     - 277.0 / 316.4
   * - codes at +-full scale, fine / coarse
     - 98.5 / 97.2
     - 77.0 / 76.0
     - 121.5 / 122.7

The constants are 272 (fine) and 313 (coarse). With them the error of the 16 delays after
the map and an endpoint fit, before quantization, is 0.55, 0.55 and 0.48 LSB (fine) and 0.07,
0.18 and 0.11 LSB (coarse) at tt, slow and fast.

The fine M still drifts by 5% over the corners, more than the plan's 2%, because t_rst is 2 to
4 times the plan's 70 to 150 ps. It is set by the PFD's own reset pulse (305 ps at tt): a
switch that is opened sooner is not fully on when the lagging edge is late, and the step in
the returned channel charge costs more than the drift (see the failure note on the lagging
gate, and the third attempt on the fine linearity row). C_T/C_u also moves from 320 to 332,
because the comparator's input and the wiring do not follow the MIM corner.

A fit of M and tau together to the 16 codes of one whole-converter run does not work: over
+-0.95 ns the curve bends too little, and M and tau trade against each other by about +-30
within the quantization. M therefore comes from the block runs, not from a fit.

With the 30 pF filter of the earlier revisions (commit a80a7f2), the same bench read M of
273.0, 247.5 and 273.8 (fine) and 312.2, 306.5 and 315.8 (coarse), and the fine constant was
264. The droop of that filter under the switch drivers stretched t_rst at slow (see the
failure note on the PFD supply droop).
