Attempts on unmet rows
======================

A row that stays missed is attempted three times before it can be reported out of reach.
Each attempt below gives the change, the figure and the run. All figures are from the
schematic (transistors; the array extracted once it was drawn).

linearity_fine and linearity_coarse at slow
-------------------------------------------

The plan's analysis (D2 in the design review) expects this row at or over the limit: with
no time reference on chip, the RC product spreads 1.8:1 over the corners, and at slow
+-0.95 ns can use only about +-65 codes at best. Quantization and the endpoint fit alone
then give a median worst error of 1.46 LSB.

1. First cut. Fine 5.711 LSB, coarse 5.746 LSB (clean-clone sign-off run of commit
   0c2db82). The fine switch saturated at ss and -40 C (tau 1.66 times typical, +-51
   codes), and the top plates kept up to 43 mV from the previous sample.
2. Low-threshold switches that stay linear, the driven top-plate reset with two delay-cell
   periods, the comparator's tail held in reset, map constants from the frontend bench
   (fine 264, coarse 313). Fine 2.372 LSB at slow with codes 54 to 201, +-73.5 codes, and
   1.495 LSB at tt (``signoff sim signoff/tdc.toml fine --corner slow|tt --samples 0``,
   commit a61758c with the rcsw of that afternoon). The slow codes step by 13 across zero
   delay where their neighbours step by 8 to 11, and the errors are negative on the
   negative half and positive on the positive half: a step at zero delay of about 1.2
   codes a side. No single map constant between 240 and 290 brings the slow row under
   1.9 LSB with these codes.
3. A shorter reset loop in the PFD, so that the pulse on the switch gates is shorter and M
   drifts less over the corners. The flops' dynamic nodes were pulled up by three PMOS
   driven straight from SN, SBAR and ARM in place of one driven through the NAND3 and an
   inverter, which takes two gate delays out of the loop. The gate pulse fell from 311 to
   225 ps at tt, 466 to 345 ps at slow and 247 to 173 ps at fast, but the switches no longer
   turned fully on within it. The fitted t_rst rose (394 to 502 ps at tt, 691 to 828 ps at
   slow), M fell (273 to 249 at tt, 248 to 219 at slow, 274 to 255 at fast), and the
   front end's own error after the map grew from 0.63 / 0.69 / 0.71 LSB to 1.22 / 1.55 /
   0.99 LSB at tt / slow / fast (``signoff sim signoff/tdc.toml frontend --corner C
   --samples 0`` on commit a80a7f2 with the change). The change was not kept.
4. The PFD's filtered supply raised from 30 to 120 pF, which takes the droop under the
   lagging edge's driver from about 60 to 17 mV (the failure note on the PFD supply droop).
   M became 278, 265 and 277 at tt, slow and fast, the fine map constant moved from 264 to
   272, and the front end's error after the map fell to 0.55, 0.55 and 0.48 LSB. The whole
   converter then read 2.167 LSB at slow, 1.815 at tt and 1.012 at fast (``signoff sim
   signoff/tdc.toml fine --corner C --samples 0``, with the comparator well filter and the
   smaller controller in the same revision). At tt the first and last codes came out 32 and
   222 where the earlier revision read 33 and 223, and that alone moves the endpoint fit by
   about half an LSB. The change is kept, because it is the one that narrows the spread of
   M and the row is missed either way.

This note reported the row out of reach after these four attempts. That analysis rested on
whole-converter runs at a 100 ps maximum step, which misplaced the held plate difference by
up to 0.9 code at slow (E1 in the design review), and on a quantization floor drawn from
random gains, which overstated it. With the sampling windows resolved, the row turned out to
sit on its quantization floor rather than beyond it, so the claim is withdrawn. The section
on margin below gives the analysis at the accurate figures and the attempts that followed.

The controller change of commit 2ddd225 (the release of RST_N runs the end phase, and DN
enters the time-out) was no attempt on this row, but it moved single codes. Its clean-clone
sign-off run, still at the 100 ps step, reads 0.916 LSB at tt, which meets the row there, 2.701 at slow and 1.204 at
fast. At slow the last two codes are 192 and 202, a step of 10 where 8 or 9 are due, and
the endpoint fit through 202 puts the delay before it at -2.70 LSB. A code at the ends of
the slow range is about 1.65 LSB wide, so one code more or less at an endpoint moves the
whole fit by that much.

linearity_fine at slow: margin
------------------------------

The accurate whole-converter run of the design review (the fine deck at slow rerun at a 20 ps
maximum step everywhere) read 2.123 LSB with codes 54 62 71 80 90 100 111 121 133 144 155 165
175 184 193 202. Every code there equals 128 plus its held plate difference rounded down, and
the top code's held difference sat within 0.2 mV of the threshold between 201 and 202. With
202 at the top the endpoint fit puts every interior error below zero, the worst at -63 ps
(code 121, -2.12 LSB). The same codes with 201 at the top read 1.230 LSB. Both figures were
recomputed here from the listed codes with the project's map (constant 272) and endpoint fit.
The row therefore turned on one code, and the aim here is margin, not that code.

To judge margin apart from where the 16 delays happen to land, the frontend bench now prints
a pass fraction (``tdc/grid_phase.py``). It takes the held difference of each delay in DAC
steps, adds a grid phase p to all of them, quantizes as the SAR does (128 plus the value
rounded down), maps, fits the endpoints and takes the worst error. The pass fraction is the
share of 64 phases from 0 to 63/64 whose worst error is at most 1.5 LSB. Beside it the bench
prints the same figure for an exact exponential with the corner's own M and tau, mapped with
its own M, which is what quantization and the endpoint fit alone leave at that gain.

Analysis at the accurate figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow the frontend bench on commit 771c144 (post-processed by ``tdc/frontend.py`` of commit
bb83897) holds -73.68 and +73.80 codes at -0.95 and +0.95 ns, which at phase 0 gives the
accurate run's codes except at -63 ps (122) and at the top (201). The exact exponential at
that gain (M 264.5, tau 2.91 ns) passes at all 64 phases, with worst errors of 0.94 to 1.29
LSB. The measured transfer passes at 70% of them (0.91 to 1.78 LSB). Quantization and the
endpoint fit alone therefore leave margin at the slow gain, and what fails the row at 30% of
the phases is the front end's own error of 0.55 LSB before quantization.

That error has three parts at slow:

- a step at zero delay of 0.27 code a side (the fit of a single exponential plus a step), seen
  as residuals of -0.27 and +0.24 codes at -63 and +63 ps;
- the drift of M, 264.5 at slow against 278.1 at tt and 277.0 at fast, with the constant 272;
- the source impedance of VREF, which shapes the curve: an ideal source moves M at slow to
  251.2 and the error before quantization to 0.80 LSB (the failure note on the reference
  impedance).

With the pin's 10 ohm and 1 nH, any constant from 262 to 278 leaves slow between 0.50 and
0.58 LSB with the same pass fraction of 0.70, so at slow the shape of the curve, more than
the constant, set the figure.

Attempts
~~~~~~~~

Each attempt was run with ``signoff sim signoff/tdc.toml frontend --corner slow|tt|fast
--samples 0`` on its commit (schematic, the array extracted from its drawn layout, VREF from
10 ohm and 1 nH). The error before quantization and the pass fractions are taken at the
constant that balances the three corners' errors before quantization, which for the design
before the attempts is its own constant of 272. They come from each run's samples through
``tdc.frontend.map_errors`` and ``tdc.grid_phase.pass_fraction``. All figures are for the
fine range.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - 1 reservoir
     - 2 gain
     - 3 straighter
   * - Commit
     - 771c144
     - eb668bf
     - 186799d
     - a74c84b
   * - Constant
     - 272
     - 255
     - 254
     - 337
   * - M, slow / tt / fast
     - 264.5 / 278.1 / 277.0
     - 245.9 / 259.7 / 258.1
     - 244.1 / 258.0 / 256.6
     - 324.5 / 347.2 / 343.5
   * - Step at zero, slow (codes a side)
     - 0.27
     - 0.21
     - 0.23
     - 0.19
   * - Codes at +-0.95 ns, slow
     - 73.7
     - 74.2
     - 77.2
     - 69.6
   * - Codes at +0.95 ns, fast
     - 117.1
     - 117.7
     - 121.6
     - 114.7
   * - Error before quantization, slow / tt / fast (LSB)
     - 0.555 / 0.552 / 0.481
     - 0.573 / 0.489 / 0.548
     - 0.599 / 0.479 / 0.553
     - 0.523 / 0.481 / 0.504
   * - Pass fraction, slow / tt / fast
     - 0.70 / 0.81 / 0.92
     - 0.70 / 0.92 / 0.97
     - 0.77 / 1.00 / 1.00
     - 0.72 / 1.00 / 1.00
   * - Pass fraction of the exact exponential, slow
     - 1.00
     - 1.00
     - 1.00
     - 0.77
   * - Switch share, slow (%)
     - 5.8
     - 5.7
     - 6.1
     - 5.1

The switch share before the attempts was measured from the VREF pin, so it includes the
pin's drop. The coarse range stays between 0.18 and 0.21 LSB before quantization and passes
at every phase in attempts 1 and 2 (constant 306), and the plate residue stays below 151 uV
in every run.

1. A local reference for the charging switches. Their sources and wells moved to VREFC, fed
   from VREF through 22 ohm and held up by 94 pF of thin-oxide MOS capacitance (12,000 um2 of
   gate). On the final commit 64d09d1, which adds attempt 2, M at slow reads 244.1, 244.1 and
   244.7 with an ideal source, with 10 ohm and 1 nH and with 20 ohm and 2 nH (the datasheet's
   reference section), where the design before read 251.2, 264.5 and 250.0. At slow the
   error before quantization is 0.57 LSB against 0.555, and the pass fraction is unchanged.
   Tt gains 0.06 LSB and fast loses 0.07 LSB, and both pass at more phases. The change is
   kept, because it takes the reference's impedance out of the gain for 0.02 LSB at slow.
2. The gain raised to use the fast corner's spare codes: the fine strips went from 35.7 to
   33.6 um. Fast reads about 121.6 codes at +0.95 ns and 125.8 at +1 ns, so +-1 ns reads
   codes 2 and 253, inside 1 to 254 (the coarse range is unchanged at 122.5). Slow gains three
   codes a side and its pass fraction rises from 0.70 to 0.77. The error before quantization
   at slow rises to 0.60 LSB, because a shorter tau raises t_rst/tau most at slow and moves M
   there further from tt and fast, and the switch share rises to 6.1%. The change is kept for
   the codes. Note that the pass fraction still moves with the gain at a fine scale: the same
   circuit with an ideal VREF source reads 0.2% fewer codes, the same error before
   quantization (0.599 LSB) and a slow pass fraction of 0.63.
3. A straighter curve: the ballast went from 147 to 237 units a side (C_T/C_u about 415 to
   428 over the corners, from 319 to 331), and the fine and coarse strips to 42.9 and 61.6 um
   to hold the fast corner's codes. Its first runs failed on a drawing fault, which the failure
   note on the array column side describes; the figures are from the runs after the fix. The
   error before quantization at slow is the lowest of the attempts (0.52 LSB) and the three
   corners balance, but the gain fell short of its target (114.7 codes at +0.95 ns at fast
   instead of about 120), so slow uses only +-69.6 codes and even the exact exponential passes
   at only 77% of phases. Corrected, the gain would bring slow back to about +-73 codes, four
   fewer than attempt 2, for perhaps 0.05 to 0.08 LSB less error before quantization. The
   costs are an array of 63,751 um2 instead of 49,629 um2 and a DAC step of 2.89 mV instead
   of 3.75 mV at slow, so the comparator's 1.82 mV offset sigma becomes 0.64 LSB at tt
   instead of 0.49, and its noise estimate 0.036 to 0.057 LSB rms over the corners. The
   change was reverted (commit 298c0a3).

Result
~~~~~~

Attempts 1 and 2 were run in the whole converter on commit 358109e, with the map constants
254 (fine) and 306 (coarse). The fine row then read 0.768, 1.089 and 1.091 LSB at tt, slow
and fast, and the coarse row 0.855, 1.163 and 1.044 LSB (``signoff sim signoff/tdc.toml fine
coarse --corner C --samples 0``), so the slow row was met. But two rows that the design before
met were missed in the project's CI run on that commit, and both were rerun here:

- linearity_mismatch: ``signoff sim signoff/tdc.toml fine --corner tt --samples 5`` read
  0.768 LSB without mismatch and 1.654, 1.754, 0.845, 0.768 and 1.058 LSB in seeds 1 to 5, two
  of five over 1.5 LSB. Seed 2 reads the nominal codes except at -443 ps
  (75 for 76), -190 ps (103 for 104) and the top (227 for 226), and the top code alone moves
  the figure from 0.768 to 1.754 LSB. Its held difference there is +99.03 codes against
  +99.02 in the nominal run. No map constant from 246 to 262 brings seeds 1 and 2 under
  1.58 LSB. On each run's own held differences the pass fraction over the grid's phase is
  0.98 without mismatch and 0.66, 0.95, 0.97, 1.00 and 0.94 in seeds 1 to 5.
- model_sndr at slow: 43.879 dB, against 44.301 dB for an ideal quantizer at the same gain
  (``signoff sim signoff/tdc.toml model --corner slow,tt``; tt 45.858 dB). Scaling tau by
  0.97 to 1.03 in the model moves the figure between 43.88 and 44.48 dB, a mean of 44.20 dB,
  with 16% of those gains under 44 dB; the design's own gain sits at the lowest of them. The
  best constant for this row, 248, reads 44.001 dB at the design's gain. Attempt 1 alone
  (strips back at 35.7 um, constant 255, the same bench on a copy of that commit) reads
  43.892 dB against 44.256 dB for the ideal quantizer: the reservoir raises the fitted t_rst
  at slow from 509 to 671 ps and takes M there from 270.6 to 249.8.

The design before, with the switches on the VREF pin, the strips at 35.7 um and the constants
272 and 313, reads on the same code (commit ac5b443): 44.257 dB at slow and 45.742 dB at tt
in the model bench (ideal quantizer 44.505 and 46.287 dB), and 0.797 LSB at tt with 0.897 to
0.960 LSB in the five seeds of the fine bench. That is margin, not luck: on those runs' own
held differences the pass fraction over the grid's phase is 1.00 without mismatch and in all
five seeds, against 0.66 to 1.00 above. (Pass fractions computed with ``tdc.grid_phase`` from
the held differences that each run's post log prints.) Attempts 1 and 2 are therefore not kept.

On that design with the sampling windows the slow row is met after all: ``signoff sim
signoff/tdc.toml fine --corner slow --samples 0`` on commit ac5b443 reads 1.083 LSB, codes
53 62 71 80 90 100 110 121 133 144 155 165 175 184 193 202, where the review's 20 ps run read
54 at the bottom (held -74.14 codes now). It is met without margin: on that run's own held
differences the pass fraction over the grid's phase is 0.39 at the constant 272, against 1.00
at tt and 0.98 at fast (``signoff sim`` of the fine bench at fast on the same commit,
1.012 LSB). A change that moves the slow codes by a fraction of a code can therefore miss it
again, and the clean-clone run named in the README gives the figure signed off. The deck's own
step is such a change: with all sixteen codes at a 10 ps maximum step the row reads 1.504 LSB,
the bottom code and two others one higher (the simulation cost note, the fine bench at 10 ps). With attempts 1 and 2 reverted the reference's source impedance again shapes
the curve, and the datasheet states the source for which the figures hold (the failure note
on the reference impedance).

The analysis stands: at slow the row sits on its quantization floor, and what fails it at
some phases is the front end's error of about 0.55 LSB before quantization. Attempts 1 and 2
raised the slow pass fraction from 0.70 to 0.77 and left that error at 0.57 to 0.60 LSB, and
the rows beside it (the five seeds at tt, the model's SNDR at slow) sit on their own floors,
so a gain that moves every code also moves them. What is left before quantization is the
drift of M over the corners, from t_rst/tau and from C_T/C_u (the wiring and the comparator's
share do not follow the MIM corner), and a departure from a single exponential that is
smooth through zero delay: a sweep of the front-end deck at tt and 5 ps from -190 to +190 ps
shows the slope of the plate difference 1 to 2% above the exponential's over the first 60 to
90 ps of either side and no step at zero itself, so the "step at zero" of the 16-delay fit is
that extra slope seen at +-63 ps. Replacing the comparator by 100 fF of linear capacitance on
each plate leaves the fit's residual unchanged (0.236 LSB both ways), so the comparator's
input is not its cause. Its cause is not separated yet.

range_ends: the range ends at the supply and temperature crossings
------------------------------------------------------------------

The row reads the plate difference held at one full scale early and late in both ranges, in
DAC steps of the plate difference, on the front end alone (the ends bench) at -40 and 125 C
and 1.62 and 1.98 V at each corner. Above 127 steps the SAR reads 255 or 0 with OVR inside
the range. Every figure here is from ``signoff sim signoff/tdc.toml BENCH --corner C
--samples 0`` on the sources of commit 6ebefc7 with the change named, schematic with the
extracted array.

Before any change the row read 132.76 steps at fast, -40 C and 1.98 V (coarse; fine 131.62)
and 131.17 at fast, -40 C and 1.62 V (coarse; fine 123.42), so at ff and -40 C the coarse
range over-ranges from 3.77 ns and the fine range at 1.98 V from 0.95 ns. tt reads at most
103.96 and slow 81.62 (both at -40 C and 1.98 V). The frontend bench at the same crossings
gives the cause. Between slow (ss, 1.62 V, -40 C, R and C high) and ff at -40 C and 1.98 V
the time constant falls from 2.907 to 1.603 ns (fine) and from 14.15 to 7.41 ns (coarse),
and in the fine range t_rst falls as well, from 553 to 263 ps, most of it with the supply
(388 ps at ff, -40 C and 1.62 V; 286 ps at ss, -40 C and 1.98 V). The two crossings that
bound the gain are both at -40 C, where the resistor body is lowest (its temperature
coefficient is +0.514e-3/K), so taking the temperature out of the gain would not narrow
them; only the process and the supply do.

The slow corner holds the other end. Its fine range reads 77.3 codes at full scale, and an
ideal quantizer at that gain gives 44.52 dB against model_sndr's 44 dB (the model reads
44.28), so the fine gain at slow can fall by about 1.5% at most. The coarse range at slow
passes its linearity row on its quantization floor (1.264 LSB, 89% of the grid's phases
pass on the front end's transfer). The fine range therefore needs the ratio between these
two crossings to shrink by about 4%, and the coarse range needs 5% less gain at ff and
-40 C.

1. The flops' reset pull-down (XU3N and XD3N, 1 um) three times wider, so that the
   flop's dynamic node falls sooner in the reset. t_rst rose instead, from 553 to 625 ps at
   slow and from 263 to 280 ps at ff, -40 C, 1.98 V: the wider gates load RST, which
   rises through a 2 um PMOS. M fell 2.9% at slow and 1.1% at ff, the wrong way. Not kept.
2. The reset loop made stronger throughout (the SN NAND at 2 um, the RST NAND's PMOS at
   4 um, the RSTB inverter's NMOS at 4 um, the flops' reset pull-ups at 5 um and the UP and
   DN inverters' NMOS at 4 um). The lagging switch's gate pulse fell from 454 to 338 ps at
   slow and from 225 to 160 ps at ff, -40 C, 1.98 V, and the codes at full scale rose by
   4.3% and 4.5%, so the ratio did not move. The switches no longer turned fully on: the
   fitted t_rst at slow rose to 593 ps, the step at zero to 0.55 code (0.27 before), the
   error after the map to 0.82 LSB (0.55) and to 1.00 LSB at ff, and the pass fraction at
   ff to 0. Not kept; this repeats the third attempt on the linearity rows above.
3. Longer resistors, fine 38.7 um (35.7) and coarse 62 um (56.8). The ends bench at fast
   read at most 126.13 steps (fine) and 125.11 (coarse) at -40 C and 1.98 V, within the row.
   At slow the fine range fell to 73.4 codes at full scale and the model bench read
   model_sndr 43.40 dB against 44 (an ideal quantizer 43.57 dB). The coarse part alone
   (62 um, fine as before) read 125.06 steps at ff, -40 C and 1.98 V, but the coarse bench at
   slow then read 1.584 LSB against 1.5 (1.906 with the fine part as well): the end delays
   held -68.11 and +68.17 codes, just past whole codes, and no map constant from 300 to 321
   brings those codes under 1.8 LSB. The front end's pass fraction at slow fell from 0.89 to
   0.70. Neither part was kept.
4. A delay in the reset path that does not scale like the gates, so that it attenuates M
   more where tau is short: SN through an inverter, 8.6 um of res_high_po_0p35 and a 4 x 1 um
   NMOS gate to a second inverter, ahead of the SAMPLED latch and the RST NAND. The delay
   came out at about 330 ps at ff, -40 C, 1.98 V, 430 ps at tt and 615 ps at slow, 1.9
   times apart where tau is 1.8 times apart, because the inverter threshold and the MOS
   gate's capacitance follow the transistors: the codes at full scale went to 107.3 at ff
   and 63.8 at slow, the same ratio as before, and the error after the map rose to 1.1 to
   2.0 LSB. Not kept. A delay that held its value over process and supply, shorter than
   this one (about 200 ps), would narrow the ratio as needed; none is built.

Result. Nothing was kept, and the row stays on the pending list at 132.76 steps. At ff and
-40 C the coarse range reads 0 or 255 with OVR beyond +-3.77 ns at 1.98 V and beyond +-3.83
ns at 1.62 V, and the fine range beyond +-0.95 ns at 1.98 V. With fast transistors the range
ends still read over-range at 27 C (coarse at 1.62, 1.8 and 1.98 V, fine at 1.98 V) and at
60 C (coarse at 1.8 and 1.98 V), on the same bench run outside CI on commit 50ff5e0 (the
datasheet's range ends); at 90 C (run at 1.98 V only) and 125 C, and at tt and slow at the
four crossings of the row, both ranges convert whole. The gain spread between slow and ff at
-40 C is that of R and C over their corners, with the supply's effect on t_rst on top in the
fine range, and the slow corner's rows sit on their quantization floor, so a lower gain
alone cannot meet this row without losing them. The row is not reported out of reach: the
fourth attempt points to a delay in the reset path that holds its value over the corners,
which is not built yet.

ripple at slow
--------------

1. First cut. Spread 3 codes at slow (154 to 157), 0 at fast (clean-clone sign-off run of
   commit 0c2db82).
2. The driven top-plate reset (C1) and the filtered supply for the range steering. Spread 2
   at slow, 169 to 171 (``signoff sim signoff/tdc.toml ripple --corner slow --samples 0``,
   1 ns maximum step, on the revision of the afternoon's first integration). The same deck
   with the ripple source set to zero also reads 169 to 171, and so do four copies that put
   the ripple on the supply of one block alone (the PFD, the comparator, the controller with
   its buffers and drivers, or the delay cells) and a clean package on the rest. The spread
   left is therefore a sample-to-sample variation of one code at slow that the ripple does
   not cause. The same variation shows in the edges bench, where the first 0.5 ns sample and
   its repeat after a RST_N pulse differ by one code at tt and at slow.
3. The PFD's filtered supply raised from 30 to 120 pF, the comparator pair's n-well filtered
   from VDD, and the smaller controller (the failure notes on the PFD supply droop and on the
   comparator's well). Spread 2 at slow (169 to 171, 171 once) and 0 at fast (``signoff sim
   signoff/tdc.toml ripple --corner slow|fast --samples 0`` on the revision with all three).
   The plate difference held after each sample at slow runs from 155.1 to 160.7 mV, against
   156.7 to 162.3 mV in the clean-clone run of commit 2f2107e, so the change did not narrow
   it. The low values (samples 5, 10 and 15, and a little less 6) come back every ten
   samples, as the ripple's phase does (it advances 0.3 of a period from one sample to the
   next), so the ripple does move the sample at slow, by about 5.6 mV or 20 ps, in a way that
   the 30 ns filter on the PFD's supply does not remove. The runs of attempt 2 with the
   ripple at zero were made at a 1 ns maximum step, whose step error is of the same size, so
   they do not rule the ripple out after all. The path is not found yet.

4. Met in the clean-clone sign-off run of commit 2ddd225: spread 1 at slow (169 to 170)
   and 0 at fast. That commit changed the controller alone. The release of RST_N now runs
   the end phase, with two periods of top-plate reset, before ARM rises, so the first
   sample after the bench's reset starts from the same state as the others. Which sample
   read 171 in the runs before is not recorded here, so this is the likely cause, not a
   separated one. The row is met and has left the pending list.

5. The path, with the sampling windows. In the clean-clone run of commit 6a30807 the ripple
   bench read 169 twice among 170s at slow (samples 0 and 10, held +41.71 and +42.06 codes
   against +42.13 to +42.32 for the rest) and 197 once among 198s at fast (sample 0). Both
   slow samples start 0.5 ns after a rising ripple edge. A four-conversion copy of the deck at
   slow with the ripple off held +42.17 to +42.19 codes and read 170 four times, so the first
   sample is not special without the ripple. Copies of three conversions with a single 50 mV
   step on VDD 0.5 ns before the second sample, on the whole converter or on one block's
   supply alone (plain ngspice, schematic with the array extracted):

   .. list-table::
      :header-rows: 1

      * - Step on
        - Held at the step (codes)
        - Code
        - Held once the step has settled
      * - the whole converter
        - +42.22
        - 169
        - +42.54
      * - the PFD alone
        - +42.17
        - 170
        - +42.54
      * - the controller and its buffers alone
        - +42.20
        - 169
        - +42.19
      * - the comparator, the DAC drivers or the delay cells alone
        - +42.16 to +42.20
        - 170
        - +42.18 to +42.19

   The PFD's supply sets the gain (a 50 mV step raises it by 0.37 code), but slowly, through its
   31 ns filter. The code changed where the held difference did not: the seventh decision,
   whose residue was +0.04 code before its clock, read 0. Its DAC step had not settled (the
   failure note on the small DAC bits), so that decision turned on the controller's timing,
   which the supply moves. The small bits' drivers were resized, after which every step of
   the same deck lies within 0.033 code of its units.

6. The clean-clone run of commit a5378c0, with the small bits resized, reads spread 1 at slow
   and at fast again, but now from sample 0 alone: sample 10 reads 170 at a held difference
   of +42.06 codes, and sample 0 holds +41.72 at slow and +69.98 at fast against +42.06 to
   +42.30 and +70.18 and above for the rest. The bench's ripple starts at its low level
   and makes its first rising edge 0.5 ns before sample 0, so the PFD's filtered supply
   (31 ns) has not yet reached the ripple's mean at that sample, and a 50 mV step on the
   PFD's supply moves the held difference by 0.37 code once it has settled (attempt 5).
   A four-conversion copy of the deck at slow with the ripple started one period earlier
   (plain ngspice, schematic with the array extracted) held +41.94 codes at sample 0 against
   +41.72 with the bench's start, and +42.13 to +42.27 at the three samples after it, so the
   start of the ripple explains part of sample 0's offset and the filters' slow settling
   (31 ns on the PFD, about 0.5 us on the comparator well) is the likely rest. Not separated
   or mended yet.

CI time
-------

CI may take 220 CPU-minutes, so that it finishes within 120 minutes on a two-core machine.
It takes more than twice that. The clean-clone run of commit b6b4201 took 345 CPU-minutes
(46 min 24 s on 8 cores), that of commit 2ddd225, with the model, agreement, logic and flow
benches added, 389 CPU-minutes (56 min 46 s), and that of commit 7468ba4 252 CPU-minutes
(43 minutes). The clean-clone run of commit fc69fd5, with the sampling windows and without
device bypass, took 512 CPU-minutes (1 h 15 min 47 s on 8 cores, ``/usr/bin/time`` of ``.ci/run``
with an empty HOME, user plus system, nothing else on the machine), and that of commit
6a30807, with the same benches and figures, 573 CPU-minutes (1 h 25 min 47 s). The
clean-clone run of commit a5378c0 added the powerup bench at three corners (12 to 14
CPU-minutes each) and took 614 CPU-minutes (1 h 31 min 13 s). A 16-conversion
whole-converter run costs 25 to 31 minutes of CPU with the windows (the agreement bench's
deck took 1,511 CPU-seconds at slow in ``make agree`` on commit ac5b443, and the fine bench's
mismatch runs at tt on commit 358109e about 31 CPU-minutes each, six at once), and CI runs 20
whole-converter decks (the fine bench at three corners and five seeds, coarse and edges at
three corners, ripple at two, speed at three and the agreement bench at tt). The model bench
adds about 6 CPU-minutes at each of its three corners and again at two under its planted
fault, the frontend bench about 5 at each corner, and the flow about 4.

1. Simulator options on a three-conversion deck of the first cut: bypass, looser truncation
   and reltol, rshunt, gear integration, itl4 and abstol. Every option that cut the
   iterations by more than a few percent moved or broke codes (the simulation cost note).
2. The maximum step and device bypass on the speed deck of commit a80a7f2. A 250 ps step
   saved 20% of the analysis but doubled the plate residue figure, and bypass saved 13 to 15%
   but moved five of 48 fine-bench codes by one. Neither is used.
3. A smaller controller: the eight code bits became latches, which took the controller
   from 1,387 to 1,199 transistors and the whole converter from about 1,700 to 1,500.
4. Sampling windows by breakpoints rather than by a small step everywhere. A 20 ps step
   everywhere took 59,241 Newton iterations on the speed deck at slow, a breakpoint every
   35 ps in the windows alone 22,774, against 18,357 for the 100 ps step before (the
   simulation cost note). The windows therefore cost about a quarter more, where a 20 ps
   step would have cost three times as much.
5. Device bypass again, with the windows (commit 771c144): it saved about 15%, but the plate
   residue figure at fast went from 0.347 to 0.582 mV against its 0.5 mV row, and the 20 ps
   reference read about 0.02 mV there. It was taken out again (commit 8129119).

6. The controller as an event-driven model (``make cosim``, outside CI): the synthesised
   netlist in Icarus inside ngspice, cell delays from the kit's Liberty scaled by a chain of
   the kit's cells simulated beside it. On the speed deck at tt it gave the same codes in
   146 s of CPU against 392 s, but any XSPICE instance makes ngspice take about two thirds
   more time points, and the model draws no supply current, so the power row would still need
   a transistor run. Over CI it would come to about 265 CPU-minutes (the simulation cost note,
   the controller as an event-driven model). It is not used.
7. The integration method and the truncation tolerance with the windows in place, on the
   speed deck at slow of commit 6a30807: gear integration took 19% more Newton iterations
   (27,786 against 23,274, with 882 rejected time points against 241), ``trtol=10`` 4.5%
   fewer, and both together 9% more, all with the same codes (the simulation cost note,
   simulator options). Neither is used.

The row is out of reach with this specification and these benches. Device evaluation is
three quarters of the analysis time and scales with the transistor count, the step is set by
the circuit's own activity and, in the windows, by the accuracy that the held difference
needs, and the controller, simulated as sky130_fd_sc_hd cells with junction areas, holds
most of the transistors. The rows that the specification asks for need the 20 runs. Even
with the controller as an event-driven model, which would also give up the transistor-level
check of its outputs that found the comparator-clock glitch at the end of a forced result
(the failure note on the comparator clock at the end of a forced result), CI would take about
265 CPU-minutes.
