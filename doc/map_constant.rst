Map constant
============

The codes are mapped back to time downstream of the converter with

.. math::

   \Delta\hat t / \tau = -\operatorname{sign}(c)\,\ln(1 - |c|/M), \qquad c = \text{code} - 127.5,
   \qquad M = (C_T/C_u)\, e^{-t_{rst}/\tau}

and the endpoint fit removes tau, which only scales. M moves with t_rst/tau over the corners,
so each range gets one fixed constant, taken between its typical and slow values. The
constants live in ``tdc/mapping.py``:

.. list-table::
   :header-rows: 1

   * - Range
     - C_T/C_u
     - t_rst
     - tau, tt and slow
     - M at tt
     - M at slow
     - Constant
   * - fine
     - 297
     - 0.26 ns (tt), about 0.4 ns (slow)
     - 2.5 ns, 3.4 ns
     - 268
     - 264
     - 267
   * - coarse
     - 297
     - as fine
     - 10 ns, 13.4 ns
     - 289
     - 288
     - 289

Where the numbers come from:

- C_T/C_u is the design value of the array (``tools/gen_carray.py``), which sets the ballast
  for about 0.2 pF of top-plate parasitics. The dac bench, which has the comparator input as
  load but not the switches and resistors, measures 288 at tt and 285 at slow (schematic).
- t_rst at tt (0.26 ns) is the time from DN rising to UP falling in a scratch run of
  ``tdc_pfd`` and ``tdc_rcsw`` with 2.7 pF on each plate (schematic). The slow value is an
  estimate from the slower gates and was not simulated on its own.
- tau is the design value at tt and the plan's corner factor (1.34) at slow.

Checks on the whole converter (schematic, ``signoff sim signoff/tdc.toml BENCH --corner C
--samples 0`` on the revision before the PFD keepers):

- coarse at tt gives its smallest endpoint error at M = 289 among 270, 280, 289 and 300.
- fine at slow uses only codes 77 to 178 for +-0.95 ns (77 to 179 in the clean-clone
  sign-off run of commit 0c2db82). The time constant there is about 1.7
  times the typical one, not 1.34, so the slow M is lower than the table says. With so few
  codes the fine-range error at slow is set by quantization, and no choice of M between 200
  and 290 brings it under 2.4 LSB.

A fit of M and tau together to 16 codes of one run does not work: over +-0.95 ns the curve
bends too little, and M and tau trade against each other by about +-30 within the
quantization. M therefore comes from the block values above, not from a fit.
