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
schematic with the extracted array):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - tau, fine / coarse (ns)
     - 2.27 / 10.83
     - 2.72 / 14.15
     - 1.73 / 8.23
   * - t_rst, fine / coarse (ps, tau ln(VREF/A))
     - 397 / 461
     - 700 / 628
     - 337 / 417
   * - C_T/C_u, measured
     - 330
     - 324
     - 337
   * - M, fine / coarse
     - 277.0 / 315.7
     - 250.4 / 309.5
     - 277.7 / 320.1
   * - codes at +-full scale, fine / coarse
     - 98.8 / 97.5
     - 77.1 / 76.2
     - 122.0 / 123.2

The constants are 264 (fine) and 313 (coarse). With them the error of the 16 delays after
the map and an endpoint fit, before quantization, is 0.74, 0.70 and 0.91 LSB (fine) and 0.08,
0.23 and 0.23 LSB (coarse) at tt, slow and fast.

The fine M drifts by 10% over the corners, more than the plan's 2%, because t_rst is 2 to
4 times the plan's 70 to 150 ps. It is set by the PFD's own reset pulse (246 ps at tt): a
switch that is opened sooner is not fully on when the lagging edge is late, and the step in
the returned channel charge costs more than the drift (see the failure note on the lagging
gate). C_T/C_u also moves from 324 to 337, because the comparator's input and the wiring do
not follow the MIM corner.

A fit of M and tau together to the 16 codes of one whole-converter run does not work: over
+-0.95 ns the curve bends too little, and M and tau trade against each other by about +-30
within the quantization. M therefore comes from the block runs, not from a fit.

The table was measured on the revision of the first integration. On commit afca985, after
the comparator's pair was shortened and the PFD's filter resistor lowered, the same bench
reads M of 273.0, 247.5 and 273.8 (fine) and 312.2, 306.5 and 315.8 (coarse) at tt, slow and
fast, which leaves the constants where they are.
