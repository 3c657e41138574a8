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

A single exponential a side does not describe the front end exactly. The switches' channel
charge, the step at zero delay and the supply droop under the drivers leave a residual that
the fit cannot take up, so the model adds the one that the front-end deck measured. At each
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
elsewhere either: neighbouring delays differ by up to 0.4 code in sign and size (tt, +63.3
to +316.7 ps), so the interpolation between the points is only as good as the points.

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
difference with that ratio held, and the residual is what that fit leaves. The bench
writes every parameter to ``model_parameters.json`` in its run folder, and a reader of the
file (``tdc/model_run.py``, ``tools/plot_sndr.py``) checks on load that every value it uses
is there and finite and that the residual has one value at each of 16 increasing delays.
The comparator noise is a .noise estimate, because ngspice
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
on commit 2f99aca, with the fixed seed. The columns in brackets are the same bench before the
residual was added (commit b05518e, and the same figures in the clean-clone sign-off run of
commit 2ddd225). The block runs themselves gave the same parameters in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - sndr_db
     - at least 44 dB (tt, slow)
     - 45.76 (45.91)
     - 44.08 (44.20)
     - 46.85 (46.99)
   * - sndr_ideal_db
     -
     - 46.19
     - 44.43
     - 47.36
   * - dnl_lsb (stretch)
     - 0.5 LSB (tt)
     - 0.087 (0.076)
     - 0.084 (0.049)
     - 0.093 (0.092)
   * - inl_lsb
     -
     - 0.452 (0.286)
     - 0.388 (0.254)
     - 0.500 (0.472)
   * - dense_error_fine_lsb
     -
     - 1.099 (1.146)
     - 1.609 (1.763)
     - 1.618 (1.551)
   * - dense_error_coarse_lsb
     -
     - 1.501 (1.514)
     - 1.550 (1.607)
     - 1.276 (1.276)
   * - dense_error_lsb
     - 1.5 LSB
     - 1.501 (1.514)
     - 1.609 (1.763)
     - 1.618 (1.551)
   * - centre_error_fine_lsb
     -
     - 0.557 (0.347)
     - 0.535 (0.346)
     - 0.514 (0.417)
   * - centre_error_coarse_lsb
     -
     - 0.067 (0.118)
     - 0.153 (0.127)
     - 0.181 (0.181)

The converter's own errors cost 0.43 dB at tt, 0.35 dB at slow and 0.51 dB at fast against an
ideal quantizer at the same gain. At slow the model's SNDR is 0.08 dB above the limit, and
the ideal quantizer's only 0.43 dB, so model_sndr at slow is set by the gain and has almost
no room for the converter's errors. The residual costs the fine range about 0.15 dB and
raises its code-centre error by 0.1 to 0.2 LSB, because the map cannot take up an error that
changes sign from one delay to the next.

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
     - 276.8 / 312.9
     - 269.4 / 308.9
     - 276.9 / 316.5
   * - C_T/C_u, fine
     - 325.5
     - 319.8
     - 332.3
   * - worst residual of the difference fit, fine / coarse (mV)
     - 0.85 / 0.13
     - 1.30 / 0.21
     - 0.77 / 0.29
   * - worst residual taken into the model, fine / coarse (codes)
     - 0.231 / 0.032
     - 0.347 / 0.055
     - 0.212 / 0.081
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
that bracket. M here is C_T/C_u e^(-t_rst/tau) with the model's own fit, and differs by up to
2% from the single-exponential fit in the map constant note.

The DNL record of the fine range at tt (``make dnl``) is kept with its plot beside this note.

With the third fine strip of side P left out (the planted resistor fault), the model bench
on a patched copy of commit 2f99aca read tau_P/tau_N of 1.45 and an SNDR of 20.65 dB at tt,
against 44.53 dB for the ideal quantizer at its gain (``signoff sim signoff/tdc.toml model
--corner tt --samples 0``). Before the residual was added it read 20.69 dB at tt and 20.82 dB
at slow.

The agreement bench runs the front-end and comparator decks, the whole converter at the 16
fine delays (``benches/fine.spice``) and the model at the same delays with no mismatch and
no noise, and prints the worst code difference.

In the clean-clone sign-off run of commit 2ddd225 (schematic with the extracted array
against the model, tt) the worst difference was 1 code, at the limit of the
specification's ±1 LSB:

.. list-table::
   :header-rows: 1

   * - Delay (ps)
     - Transistors
     - Model
   * - -950.0
     - 33
     - 33
   * - -823.3
     - 43
     - 44
   * - -696.7
     - 54
     - 55
   * - -570.0
     - 66
     - 66
   * - -443.3
     - 78
     - 79
   * - -316.7
     - 91
     - 92
   * - -190.0
     - 105
     - 105
   * - -63.3
     - 120
     - 120
   * - +63.3
     - 135
     - 135
   * - +190.0
     - 150
     - 150
   * - +316.7
     - 163
     - 163
   * - +443.3
     - 177
     - 177
   * - +570.0
     - 189
     - 189
   * - +696.7
     - 200
     - 201
   * - +823.3
     - 211
     - 212
   * - +950.0
     - 222
     - 222

The model reads one code higher than the transistors at six delays, four where STOP leads
and two where START leads (+696.7 and +823.3 ps), and never lower. The
transistor codes are the same as those of the fine bench in the same run. The first run of
the bench, on commit b05518e before the controller's reset release changed, also read 1
code, with the differences at seven negative delays.
