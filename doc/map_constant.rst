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
(``signoff sim signoff/tdc.toml frontend --corner tt|slow|fast --samples 0`` on commit
ac5b443, schematic with the extracted array, VREF from 10 ohm and 1 nH). C_T/C_u is VREF over
the DAC step of the plate difference.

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
   * - C_T/C_u, fine / coarse
     - 327.1 / 326.6
     - 321.2 / 320.8
     - 334.3 / 333.6
   * - M, fine / coarse
     - 279.5 / 314.5
     - 265.6 / 310.2
     - 278.6 / 318.2
   * - codes at +-full scale, fine / coarse
     - 99.0 / 97.7
     - 77.3 / 76.4
     - 122.2 / 123.4

The constants are 272 (fine) and 313 (coarse). With them the error of the 16 delays after
the map and an endpoint fit, before quantization, is 0.59, 0.55 and 0.55 LSB (fine) and 0.07,
0.18 and 0.16 LSB (coarse) at tt, slow and fast. The share of 64 grid phases at which the
quantized transfer stays within 1.5 LSB (``pass_fraction_fine``, ``pass_fraction_coarse``)
is 0.86, 0.59 and 1.00 in the fine range and 1.00, 0.89 and 1.00 in the coarse range. The
front-end deck runs at a 20 ps maximum step, which leaves its fine held differences up to
0.13 code from their converged values (the model note), and the pass fraction moves with
shifts of that size: the whole converter's own held differences at tt, run with the sampling
windows, pass at every phase (the attempts note, margin section).

The fine M drifts by 5% over the corners, more than the plan's 2%, because t_rst is 2 to
4 times the plan's 70 to 150 ps. It is set by the PFD's own reset pulse (305 ps at tt): a
switch that is opened sooner is not fully on when the lagging edge is late, and the step in
the returned channel charge costs more than the drift (see the failure note on the lagging
gate, and the third attempt on the fine linearity row). C_T/C_u also moves from 321 to 334,
because the comparator's input and the wiring do not follow the MIM corner. M also depends
on the VREF source, which is why the datasheet states it (the failure note on the reference
impedance).

A fit of M and tau together to the 16 codes of one whole-converter run does not work: over
+-0.95 ns the curve bends too little, and M and tau trade against each other by about +-30
within the quantization. M therefore comes from the block runs, not from a fit.

Earlier constants
-----------------

With the 30 pF filter of the earlier revisions (commit a80a7f2), the same bench read M of
273.0, 247.5 and 273.8 (fine) and 312.2, 306.5 and 315.8 (coarse), and the fine constant was
264. The droop of that filter under the switch drivers stretched t_rst at slow (see the
failure note on the PFD supply droop).

With the charging switches on a local VREF reservoir and the fine strips at 33.6 um (commit
64d09d1, attempts 1 and 2 on the margin of the fine row at slow, not kept) M read 258.0,
244.1 and 256.6 (fine) and 305.4, 300.8 and 310.4 (coarse) at tt, slow and fast, and the
constants were 254 and 306, set where the largest error before quantization was the same at
the corners that limit it on either side.
