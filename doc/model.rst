Model
=====

The model converts a delay the way the converter does, with every parameter taken from
block runs at the same corner. It lives in ``tdc/model.py``, and ``tdc/blocks.py`` runs the
blocks and fits their results.

Front end
---------

START connects side P and STOP connects side N to VREF through its resistor, and both open
t_rst after the later edge. For a delay dt (STOP minus START) the plates hold

.. math::

   V_P = V_{REF}\,(1 - e^{-(t_{rst} + \max(0,\,u))/\tau_P}), \qquad
   V_N = V_{REF}\,(1 - e^{-(t_{rst} + \max(0,\,-u))/\tau_N}), \qquad u = dt - t_{skew}

A single exponential a side does not describe the front end exactly. The fit leaves a
residual of up to 0.35 code in the fine range and 0.08 code in the coarse range, so the
model adds the one that the front-end deck measured. At each
of its 16 delays dt_k the residual is the measured plate difference less the two
exponentials above, and in between it is linear in delay:

.. math::

   V_P - V_N = V_{REF}\,(e^{-(t_{rst} + \max(0,\,-u))/\tau_N} - e^{-(t_{rst} + \max(0,\,u))/\tau_P}) + r(dt)

.. math::

   r(dt) = r_k + (r_{k+1} - r_k)\,\frac{dt - dt_k}{dt_{k+1} - dt_k}, \qquad dt_k \le dt \le dt_{k+1}

Beyond the first and last delay r is held at its end value. The residual is taken against
the mean VREF that the model charges from, not against each sample's own VREF as in the
fit, so at the 16 delays the model holds exactly the measured difference. Each plate takes
half of it. The held difference in codes is V_P - V_N over the unit step VREF C_u/C_T,
without mismatch.

For example, at slow the fine residual is +0.35 code at +63.3 ps and -0.19 code at -63.3 ps,
a step at zero delay that the exponentials smooth over. The model joins the two by a
straight line, because the deck tells nothing finer. The fine residual is not smooth
elsewhere either. At tt it goes from +0.23 to -0.21 code between +63.3 and +316.7 ps, and
part of that comes from the deck's time step (see the last section), so the interpolation
between the points is only as good as the points.

Top-plate sampling adds a Gaussian of sqrt(kT/C_T) to each plate at the corner's
temperature. A supply step between the two edges moves u by the coupling coefficient times
the supply at STOP minus the supply at START. The figures below are taken without ripple,
and ``ripple`` (peak-to-peak at the die, with the ripple bench's 23 MHz and 1 ns edges)
turns it on.

SAR
---

Each decision compares V_P - V_N with the comparator offset plus a Gaussian noise drawn per
decision, and then raises the lower side's next plate (64, 32, ..., 1 units), as the
controller does. A step is VREF times the plate's units over the side's total C_T. The 127
switched units of each side are drawn once per converter with the kit's cap_mim_m3_1
matching, 0.22% for a 2 x 2 um unit. The rest of C_T (ballast, wiring and the comparator
input) is not drawn.

Parameters
----------

The model bench runs three decks one after the other on the corner's models and cells:

.. list-table::
   :header-rows: 1

   * - Deck
     - Parameters
   * - front end (``benches/frontend.spice``)
     - tau_P, tau_N, t_rst and skew of each range, VREF at the die, C_T/C_u from the measured
       step, and the residual of the plate difference at each of the 16 delays
   * - comparator (``benches/comparator.spice``)
     - offset at 0.3 V common mode, and the .noise estimate of the input-referred noise
   * - supply coupling (``benches/coupling.spice``)
     - coupling in ps/mV, and the unit capacitance for kT/C

Each plate alone is fitted with its own tau, t_rst, skew and a common shift, and only the
ratio tau_P/tau_N is kept from that fit, because the plates alone fit the single exponential
less well than their difference does. tau, t_rst and skew then come from a fit of the plate
difference with that ratio held, and the residual is what that fit leaves. The DAC step is
the rise of the plate difference when the deck raises the lower side's 127 units, that is
the lower plate's rise less the other plate's. The other plate floats and follows through
the 13.9 fF between the plates by about 0.5%, and the SAR decides on the difference, so
C_T/C_u in the model is VREF over that step and counts the coupling (see the failure note on
the model's DAC step). The bench writes every parameter to ``model_parameters.json`` in its
run folder, and a reader of the file (``tdc/model_run.py``, ``tools/plot_sndr.py``) checks
on load that every value it uses is there and finite and that the residual has one value at
each of 16 increasing delays. The comparator noise is a .noise estimate, because ngspice
devices are silent in transient, so every noise figure of the model is an estimate as well.

Note that the coupling deck steps VDD at the die by 10 mV midway between the two edges,
0.25 ns before STOP. The PFD's own supply filter holds most of that step off the edge path,
so the coefficient is small. A step long before the edges would give the unfiltered
sensitivity, which the model does not use.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - sndr_db
     - fine range, a 1.8 ns peak-to-peak sinusoidal delay, 4096 samples with 67 cycles, codes
       through the inverse map, signal power against every other bin but DC
   * - sndr_ideal_db
     - the same sinusoid and map on an ideal quantizer at the corner's gain, with codes
       128 + floor(M (1 - e^(-dt/tau))) and the mirror image below, from the fitted tau
       (sqrt(tau_P tau_N)) and M alone: no residual, skew, offset, noise, kT/C or mismatch
   * - residual_fine_codes, residual_coarse_codes
     - the largest residual of the 16 delays, in unit steps
   * - dnl_lsb, inl_lsb
     - fine range, a ramp of 1/64 LSB steps over ±0.95 ns, each code's width against the
       width that the map assigns to it (the histogram scaled to the same total), in LSB of that code
   * - dense_error_fine_lsb, dense_error_coarse_lsb
     - the same ramp in each range, error of every point after the map and an endpoint fit
       through the first and last points, in LSB of the range (7.8125 ps and 31.25 ps)
   * - dense_error_lsb
     - the worse of the two ranges
   * - centre_error_fine_lsb, centre_error_coarse_lsb
     - as the dense error, for the mean delay of each full code, so quantization is left out

The seed is SIGNOFF_SEED when the bench runs in a mismatch sample, and a fixed constant
otherwise. The mismatch draw of the capacitors is the model's own, and the comparator
offset is that of the comparator deck in the same sample.

The distance between sndr_db and sndr_ideal_db is what the converter's own errors cost.
sndr_ideal_db alone follows the gain, which the specification leaves untrimmed.

Note that the dense error includes the quantization of every point. At the ends of the
range a fine code is about 1.4 to 1.6 LSB wide over the corners, so an ideal converter
with these gains already reads near 1.5 LSB. The centre error shows what is left once the
quantization is taken out.

Results
-------

These are model figures on schematic block runs (the capacitor array extracted from its
drawn layout), from ``signoff sim signoff/tdc.toml model --corner tt|slow|fast --samples 0``
on commit 76f9aea, with the fixed seed; the clean-clone run of commit fc69fd5 read the same
figures. The figures in brackets are the same bench with the
single exponential and the lower plate's step (commit b05518e, and the same figures in the
clean-clone sign-off run of commit 2ddd225). The block runs gave the same fits in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - sndr_db
     - at least 44 dB (tt, slow)
     - 45.74 (45.91)
     - 44.26 (44.20)
     - 46.82 (46.99)
   * - sndr_ideal_db
     -
     - 46.29
     - 44.51
     - 47.61
   * - dnl_lsb (stretch)
     - 0.5 LSB (tt)
     - 0.074 (0.076)
     - 0.090 (0.049)
     - 0.087 (0.092)
   * - inl_lsb
     -
     - 0.496 (0.286)
     - 0.324 (0.254)
     - 0.544 (0.472)
   * - dense_error_fine_lsb
     -
     - 1.866 (1.146)
     - 2.102 (1.763)
     - 1.203 (1.551)
   * - dense_error_coarse_lsb
     -
     - 1.020 (1.514)
     - 1.935 (1.607)
     - 0.955 (1.276)
   * - dense_error_lsb
     - 1.5 LSB
     - 1.866 (1.514)
     - 2.102 (1.763)
     - 1.203 (1.551)
   * - centre_error_fine_lsb
     -
     - 0.599 (0.347)
     - 0.481 (0.346)
     - 0.529 (0.417)
   * - centre_error_coarse_lsb
     -
     - 0.095 (0.118)
     - 0.171 (0.127)
     - 0.214 (0.181)

Against an ideal quantizer at the same gain, the converter's own errors cost 0.55 dB at tt,
0.25 dB at slow and 0.79 dB at fast. At slow the model's SNDR is 0.26 dB above the limit and
the ideal quantizer's 0.51 dB, so model_sndr at slow is set mostly by the gain, which the
specification leaves untrimmed.

Two changes moved these figures. The residual alone (the same bench on commit 2f99aca, still
with the lower plate's step) cost 0.12 to 0.15 dB of SNDR and raised the fine code-centre
error by 0.1 to 0.2 LSB, because the map cannot take up an error that changes sign from one
delay to the next. The step of the difference is 0.5% smaller than the lower plate's, so
C_T/C_u and M rose by 0.5%. That moves where the ends of the dense sweep fall within their
codes, and the dense error, which counts the quantization of the end points, rose at tt and
slow and fell at fast by up to half an LSB.

The parameters that the same runs used:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - tau_P / tau_N, fine (ns)
     - 2.271 / 2.280
     - 2.961 / 2.975
     - 1.728 / 1.735
   * - tau_P / tau_N, coarse (ns)
     - 10.745 / 10.764
     - 14.143 / 14.169
     - 8.149 / 8.158
   * - t_rst, fine / coarse (ps)
     - 368 / 406
     - 509 / 474
     - 316 / 383
   * - skew, fine / coarse (ps)
     - 2.2 / 1.3
     - 3.7 / 1.1
     - 1.9 / 0.5
   * - M, fine / coarse
     - 278.2 / 314.4
     - 270.6 / 310.2
     - 278.5 / 318.3
   * - C_T/C_u, fine (VREF over the step of the difference)
     - 327.1
     - 321.2
     - 334.3
   * - worst residual of the difference fit, fine / coarse (mV)
     - 0.85 / 0.13
     - 1.30 / 0.21
     - 0.77 / 0.29
   * - worst residual taken into the model, fine / coarse (codes)
     - 0.232 / 0.032
     - 0.348 / 0.055
     - 0.214 / 0.081
   * - comparator offset (mV)
     - -0.039
     - -0.039
     - -0.039
   * - comparator noise, .noise estimate (uV rms)
     - 129.7
     - 102.9
     - 160.4
   * - supply coupling (ps/mV)
     - -0.0041
     - -0.0093
     - -0.0025
   * - unit capacitance (fF)
     - 9.245
     - 11.239
     - 7.517

The comparator offset is the same at every corner because the nominal offset lies inside
the comparator deck's last bisection bracket of 0.08 mV, and the deck reports the middle of
that bracket. M here is C_T/C_u e^(-t_rst/tau) with the model's own fit and step, and differs by up to 2.3%
from the frontend bench's figure in the map constant note, which comes from a single
exponential and the lower plate's step.

The DNL record of the fine range at tt (``make dnl``) is kept with its plot beside this note.

With the third fine strip of side P left out (the planted resistor fault), the model bench
on a patched copy of commit 76f9aea read tau_P/tau_N of 1.45 and an SNDR of 20.64 dB at tt,
against 43.96 dB for the ideal quantizer at its gain (``signoff sim signoff/tdc.toml model
--corner tt --samples 0``). Before the residual was added it read 20.69 dB at tt and 20.82 dB
at slow.

Agreement with the transistors
------------------------------

The agreement bench runs the front-end, comparator and coupling decks, the whole converter
at the 16 fine delays (``benches/fine.spice``) and the model at the same delays with no
mismatch and no noise. It prints, for each delay, the code and the plate difference held
before the first decision on both sides, then two figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row
   * - error_lsb
     - worst code difference over the 16 delays
     - model_agreement, at most 1 LSB at tt
   * - held_error_codes
     - worst difference of the held differences over the 16 delays, in codes
     - held_agreement, at most 0.5 codes at tt
   * - dac_lsb_mv, model_lsb_mv
     - the whole converter's DAC step, fitted from the switched steps of its own run, and the
       model's VREF C_u/C_T
     -

The transistors' held difference is read 50 ps before the first comparator clock, in the
run's own DAC step, as the whole-converter benches print it. The model's is V_P - V_N over
its own step. A missing conversion counts as 256 in both figures, so both rows fail. The
held difference tells more than the code. Every transistor code is 128 plus its held
difference rounded down, so two held differences 0.02 code apart can still read one code
apart when they straddle a threshold, while a half-code bias that reads the same codes
shows in the held difference alone.

Sign-off runs the bench at tt, where the specification compares the model with the
transistors. ``make agree CORNER=slow`` (or fast, or tt) runs it at any corner outside CI
with ``signoff sim signoff/tdc.toml agree --corner CORNER --samples 0 --out
build/agree/CORNER``. It prints the summary of signoff sim with both rows held to their
limits at that corner, then the bench's own output, and leaves the run, with the block
decks, the whole-converter trace and ``model_parameters.json``, in ``build/agree/CORNER/``.
Each run takes about 30 CPU-minutes, 27 of them in the whole-converter deck.

These are the agreement bench at tt in the clean-clone run of commit fc69fd5, and the runs of
``make agree CORNER=slow`` and ``make agree CORNER=fast`` on commit ac5b443, which has the
same sources (model on schematic block runs, against the schematic with the extracted array;
the whole-converter deck with its sampling windows). Each cell gives the code and, in
brackets, the held difference in codes.

.. list-table::
   :header-rows: 1

   * - Delay (ps)
     - tt, transistors
     - tt, model
     - slow, transistors
     - slow, model
     - fast, transistors
     - fast, model
   * - -950.0
     - 33 (-94.68)
     - 33 (-94.86)
     - 53 (-74.14)
     - 54 (-73.99)
     - 10 (-117.52)
     - 10 (-117.53)
   * - -823.3
     - 43 (-84.29)
     - 43 (-84.39)
     - 62 (-65.69)
     - 62 (-65.45)
     - 22 (-105.37)
     - 22 (-105.32)
   * - -696.7
     - 54 (-73.26)
     - 54 (-73.33)
     - 71 (-56.61)
     - 71 (-56.53)
     - 36 (-91.94)
     - 35 (-92.18)
   * - -570.0
     - 66 (-61.68)
     - 66 (-61.62)
     - 80 (-47.54)
     - 80 (-47.28)
     - 50 (-78.20)
     - 50 (-77.99)
   * - -443.3
     - 79 (-49.08)
     - 78 (-49.20)
     - 90 (-37.83)
     - 90 (-37.53)
     - 65 (-62.79)
     - 65 (-62.69)
   * - -316.7
     - 91 (-36.17)
     - 92 (-36.01)
     - 100 (-27.71)
     - 100 (-27.48)
     - 81 (-46.43)
     - 81 (-46.63)
   * - -190.0
     - 105 (-22.44)
     - 105 (-22.44)
     - 110 (-17.18)
     - 111 (-16.84)
     - 98 (-29.21)
     - 98 (-29.19)
   * - -63.3
     - 120 (-7.94)
     - 120 (-7.75)
     - 121 (-6.00)
     - 122 (-6.00)
     - 117 (-10.06)
     - 118 (-9.88)
   * - +63.3
     - 135 (+7.94)
     - 135 (+7.80)
     - 133 (+5.90)
     - 133 (+5.96)
     - 138 (+10.08)
     - 137 (+9.85)
   * - +190.0
     - 150 (+22.38)
     - 150 (+22.33)
     - 144 (+17.06)
     - 144 (+16.77)
     - 157 (+29.21)
     - 157 (+29.10)
   * - +316.7
     - 163 (+36.13)
     - 163 (+35.94)
     - 155 (+27.39)
     - 155 (+27.37)
     - 174 (+46.56)
     - 174 (+46.68)
   * - +443.3
     - 177 (+49.18)
     - 177 (+49.25)
     - 165 (+37.77)
     - 165 (+37.43)
     - 190 (+63.02)
     - 190 (+62.83)
   * - +570.0
     - 189 (+61.77)
     - 189 (+61.72)
     - 175 (+47.50)
     - 175 (+47.28)
     - 206 (+78.54)
     - 206 (+78.18)
   * - +696.7
     - 201 (+73.46)
     - 201 (+73.49)
     - 184 (+56.59)
     - 184 (+56.61)
     - 220 (+92.35)
     - 220 (+92.39)
   * - +823.3
     - 212 (+84.54)
     - 212 (+84.60)
     - 193 (+65.74)
     - 193 (+65.55)
     - 233 (+105.74)
     - 233 (+105.56)
   * - +950.0
     - 222 (+94.94)
     - 223 (+95.08)
     - 202 (+74.21)
     - 202 (+74.12)
     - 245 (+118.02)
     - 245 (+117.77)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - error_lsb (codes that differ)
     - 1 (3 of 16)
     - 1 (3 of 16)
     - 1 (3 of 16)
   * - held_error_codes
     - 0.193
     - 0.337
     - 0.367
   * - dac_lsb_mv, transistors / model
     - 3.6730 / 3.6691
     - 3.7416 / 3.7353
     - 3.5943 / 3.5900

No code differs by more than one, and every held difference agrees within 0.37 code. At tt
and fast the differences change sign along the range and follow the jagged part of the
front end's residual (below); at fast the largest is 0.36 code at +570.0 ps, then 0.25 code at
the top and 0.23 code at +63.3 ps. At slow the model's held difference is smaller in size
than the transistors' at 13 of 16 delays, by at most 0.34 code, with no trend along the
range. That looks like a larger step at zero delay in the whole converter than in the
front-end deck rather than a gain error, and the cause is not separated; the front-end deck's
own step error of up to 0.13 code at slow (below) is of the same order. Note that the slow
corner's bottom code, 53, lies within 0.08 code of the threshold to 54 (the simulation cost
note, the fine bench at 10 ps).

An earlier set of these runs, on commit 76f9aea with device bypass in the whole-converter
deck, read held_error_codes 0.219, 0.338 and 0.297 at tt, slow and fast.

Before the changes here, in the clean-clone sign-off run of commit 2ddd225 (tt, whole
converter at a 100 ps maximum step), the model read one code higher than the transistors at
six delays and never lower. That run printed no held differences.

Time step of the front-end deck
-------------------------------

The front-end deck runs at a 20 ps maximum step. A one-off copy of it at 5 ps (``signoff sim
signoff/tdc.toml frontend --corner tt|slow --samples 0`` on a copy of commit 2f99aca with
``tran 5p ... 0 5p``, schematic with the extracted array) moved the fine held differences by
up to 0.24 code at tt and 0.15 code at slow, and the fitted M from 278.2 to 275.8 at tt and
from 270.6 to 265.9 at slow, because tau and t_rst trade against each other in the fit. At
5 ps the residual is smoother: away from zero delay the largest jump between neighbouring
delays falls from 0.28 to 0.15 code at tt and from 0.28 to 0.09 code at slow, and the largest
residual from 0.23 to 0.19 code at tt and from 0.35 to 0.19 code at slow. With the 5 ps
samples the model would agree better with the transistors at -316.7 and +316.7 ps at tt and
worse at the ends of the range. Whether 5 ps is converged was not checked. In the whole converter, 20 ps and a tighter
reltol agreed within 0.02 code (E1 in the design review), so the front-end deck is now the
larger error at the 0.1-code level. The deck was left at 20 ps here, because it runs nine
times in CI (the frontend, model and agree benches and the model's fault) and ran several
times slower at 5 ps (10.5 minutes against 3.5 to 4.5 CPU-minutes).

The same question on commit 358109e (the charging switches on their local reservoir, fine
strips of 33.6 um), at slow and in the fine range alone: the front-end deck as the model bench
writes it (``signoff sim signoff/tdc.toml model --corner slow --samples 0``), then two copies
of that deck run in plain ngspice with ``tran 5p ... 0 5p`` and ``tran 2.5p ... 0 2.5p``.
The 5 ps and 2.5 ps runs agree within 0.014 mV on every held difference, so 5 ps is converged
here, and the 20 ps deck misses the converged values by up to 0.49 mV (0.13 code), largest at
-63 and +63 ps. The coarse range at 20 ps is within 0.06 mV of a 5 ps run. Taken into the
model, the 5 ps samples lower the worst residual at slow from 0.251 to 0.125 code and raise
sndr_db from 43.879 to 43.976 dB (sndr_ideal_db 44.301 and 44.373 dB). The deck still runs at
20 ps: the fine range at 5 ps costs about three times the CPU (450 s against about 150 s for
the fine half of the deck), and the deck runs nine times in CI. The open item stands on the
pending list.
