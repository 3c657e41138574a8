Map constant
============

The codes are mapped back to time downstream of the converter with

.. math::

   \Delta\hat t / \tau = -\operatorname{sign}(c)\,\ln(1 - |c|/M), \qquad c = \text{code} - 127.5,
   \qquad M = (C_T/C_u)\, e^{-t_{rst}/\tau}

and the endpoint fit removes tau, which only scales. M moves with t_rst/tau and with C_T/C_u
over the corners, so each range gets one fixed constant. It lies between the typical and slow
values of M, at the point where the largest error after the map and an endpoint fit, before
quantization, is the same at the corner that limits it on either side. The constants live in
``tdc/mapping.py``.

The values come from the ``frontend`` bench, which runs the PFD, the switches and
resistors, the extracted array, the drivers and the comparator (held in reset) as the load,
and fits a single exponential to the plate difference over the 16 delays of each range. The
runs are ``signoff sim signoff/tdc.toml frontend --corner tt|slow|fast --samples 0`` on commit
64d09d1 (schematic with the extracted array, VREF from 10 ohm and 1 nH), with the charging
switches on their local VREF reservoir and the fine resistors at 33.6 um:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - tau, fine / coarse (ns)
     - 1.97 / 10.46
     - 2.50 / 13.74
     - 1.48 / 7.97
   * - t_rst, fine / coarse (ps, tau ln(VREF/A))
     - 453 / 638
     - 670 / 810
     - 380 / 519
   * - C_T/C_u, measured
     - 325
     - 319
     - 331
   * - M, fine / coarse
     - 258.0 / 305.4
     - 244.1 / 300.8
     - 256.6 / 310.4
   * - codes at +-full scale, fine / coarse
     - 102.5 / 97.1
     - 80.4 / 76.0
     - 125.8 / 122.5

The constants are 254 (fine) and 306 (coarse). With them the error of the 16 delays after the
map and an endpoint fit, before quantization, is 0.48, 0.60 and 0.55 LSB (fine) and 0.18,
0.21 and 0.19 LSB (coarse) at tt, slow and fast. The bench also prints the share of 64 grid
phases at which the quantized transfer stays within 1.5 LSB (``pass_fraction_fine``): 1.00,
0.77 and 1.00 in the fine range and 1.00 at every corner in the coarse range.

Midway between the typical and slow values, as the constants were set before, the fine
constant would be 251. That gives slow 0.53 LSB but fast 0.72 LSB and a fast pass fraction of
0.55, because M at fast now sits below its typical value and the fast curve leaves the larger
residual. The slow pass fraction is 0.77 for any constant from 248 to 255.

A fit of M and tau together to the 16 codes of one whole-converter run does not work: over
+-0.95 ns the curve bends too little, and M and tau trade against each other by about +-30
within the quantization. M therefore comes from the block runs, not from a fit.

The earlier constants were 272 (fine) and 313 (coarse), with the switches on the VREF pin.
The pin's source impedance then shaped the curve (the failure note on the reference
impedance), and M read 278.1, 264.5 and 277.0 (fine) at tt, slow and fast with 10 ohm and
1 nH. With the 30 pF filter of the earlier revisions (commit a80a7f2) it read 273.0, 247.5 and
273.8, and the fine constant was 264.
