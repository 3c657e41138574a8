Design review
=============

The plan was reviewed before circuit work by reading it against the specification, with
concrete cases worked through by hand. The table keeps the findings, what the design does
about each, and the run that covers it. A cover that is not built yet is marked so and
stands on ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Fast corner with 1 x 1 um units. The MIM corners move the edge term as well as the
       area term, so tau spans 0.68 to 1.43 of typical and +-0.95 ns saturates at 0 and 255.
     - serious
     - Corner factors taken from the PDK files with both terms, 2 x 2 um units, and the
       ballast sized so that +-4 ns at the fast corner uses 97% of full scale.
     - ``linearity_fine`` and ``linearity_coarse`` at fast, ``fine.bad_codes``
   * - D2
     - Slow corner: only 57% of the codes span +-1 ns, so quantization, the endpoint fit and
       the drift of M give 0.9 LSB median over the 16 delays and SNDR near 44 dB.
     - serious
     - No fix inside the specification. Offset and noise targets are tight (1.5 mV, 0.05
       LSB) and the slow rows get three recorded attempts.
     - linearity rows and ``model_sndr`` at slow (model not built yet)
   * - D3
     - Coarse range at fast with bypass switches: R_c/R_f is 3.6 and +-3.8 ns needs 130 codes.
     - serious
     - One resistor and one switch per range and side, one map constant per range.
     - ``linearity_coarse`` at fast
   * - D4
     - STOP ringing after the sample. A bare reset pulse is shorter than a flip-flop's
       minimum pulse, so a second STOP edge reconnects TOPN for 0.35 ns.
     - serious
     - The SAMPLED latch in ``tdc_pfd`` holds both flops in reset from the PFD reset until
       ARM falls, and ARM low holds them from then on.
     - ``edges`` case 2 (three STOP edges within 2 ns)
   * - D5
     - RANGE changes halfway through a sample and the plates charge on mixed resistors.
     - serious
     - RANGE is registered on ENDD, during the reset phase, and the switches follow the
       register.
     - ``edges`` (RANGE is static there); the logic bench, with about 2,600 RANGE changes
       at random times in each of its two passes
   * - D6
     - Delay of +30 ns every period: the next STOP pairs with the next START and the codes
       alternate with the wrong sign.
     - serious
     - A time-out of three delay-cell periods closes a lone first edge in its own period
       as 255 or 0 with OVR.
     - ``edges`` cases 3 to 6
   * - D7
     - Power-up with UP high. RST_N only returned the logic to idle, so TOPP charged to VREF.
     - minor
     - RST_N low forces ARM low, RSTTOP on and the bottom plates to VSS, and its release
       runs the end phase before ARM rises.
     - ``edges`` case 7 (RST_N in a sample) and the repeat after a RST_N pulse; the logic
       bench's reset test (no unknown or floating output at power-up, 1 ns into a RST_N
       pulse or 1 ns after it)
   * - D8
     - Supply ringing of the bench package at 503 MHz moves a six-stage edge path by 15 to
       35 ps between START and STOP.
     - serious
     - ``tdc_pfd`` has a local RC filter (700 ohm, 30 pF) for its buffers, flops and the
       range steering.
     - ``ripple`` at slow and fast
   * - D9
     - A 1% difference between tau_P and tau_N gives 0.6 LSB at mid-scale.
     - serious
     - Each resistor at least 300 um2 in 5.73 um strips, each strip its own instance.
     - ``linearity_mismatch`` (5 seeds)
   * - D10
     - A 3 mV comparator offset bows the mapped transfer by 0.4 to 0.5 LSB.
     - serious
     - Offset sigma target of 1.5 mV by input-pair area.
     - ``comparator_offset`` (30 seeds), ``linearity_mismatch``
   * - D11
     - Slow corner with t_rst of 250 ps: M falls 4% below the map constant.
     - serious
     - One map constant per range between its typical and slow values.
     - linearity rows

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - ARM's action on the PFD was contradictory. If the latch alone is released when ARM
       falls, a late STOP edge closes DN during the decisions, and after a time-out nothing
       opens the lone switch.
     - serious
     - ARM low resets both flops and the latch asynchronously, whatever started the
       conversion. The latch only bridges the PFD reset to ARM falling.
     - ``edges`` cases 2 to 6
   * - R2
     - A time-out followed by eight decisions re-arms too late at slow, so each later START
       is missed and the output stays at 0 with OVR.
     - serious
     - After a time-out the controller forces 255 or 0 from the lone side and goes
       straight to the reset phase, skipping the decisions.
     - ``edges`` cases 5 and 6; the slow corner of ``edges``
   * - R3
     - One delay cell both spaced the decisions and timed the lone edge, so a time-out
       edge still in the cell ended a decision early.
     - serious
     - The time-out has its own chain of three cells from PH, the decisions their own cell,
       and the end phase a third. A time-out that arrives while busy is ignored.
     - ``fine`` and ``coarse`` at every corner
   * - R4
     - The 16 delays can pass the linearity rows while codes between them exceed 1.5 LSB,
       because the endpoint fit moves with the last point.
     - serious
     - A dense sweep on the model over every code used, with the same map and fit.
     - ``model_dense_sweep`` (model bench, every corner)
   * - R5
     - The range steering gates sat in the timing path on raw VDD and moved the delay by
       12 ps on a ripple edge.
     - serious
     - ``tdc_pfd`` exports its filtered supply (VDDF) and the steering in ``tdc_rcsw``
       runs on it. The ripple bench puts its first ripple edge on the first START.
     - ``ripple`` at slow and fast

Findings on the first cut
-------------------------

The first cut (every block as transistors, the controller as synthesised cells) was read in
the same way, with its netlists, the waveforms of a clean-clone sign-off run and short runs
of single blocks and cut-down decks. Five serious faults were found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Slow corner, fine range. RSTTOP came from a minimum cell inside a window one
       delay cell long, and the bottom plates fell at the same instant, so the plates kept
       28 to 43 mV into the next sample. That sample read two codes low in both ranges.
     - serious
     - The end phase runs on two delay cells, one and two periods long: the bottom plates
       return with ENDIN, RSTTOP rises one period later (ENDA) and holds for two periods
       (until ENDD), and ARM rises last. ``tdc_rcsw`` drives the reset switches from its
       own inverter chain and has dummy switches for the charge they release.
     - ``plate_residue`` rows (fine, coarse, ripple; at most 0.5 mV 1 ns before each
       sample, each plate and between them), ``reset_repeat`` (the first delay again right
       after a RST_N pulse reads the same code), linearity and ripple rows at slow
   * - C2
     - Slow corner. The fine switch (60 um pfet_01v8, gate drive VREF) saturated, so tau
       grew 1.66 times from tt instead of 1.34 and +-0.95 ns used only +-51 codes.
     - serious
     - Low-threshold switches at L 0.35 um (180 um fine, 40 um coarse) that stay linear
       at every corner, stronger gate drivers, resistors re-sized so that +-1 ns at the
       fast corner reads within 1 to 254 in both ranges, and map constants derived again.
     - ``frontend`` bench at every corner (tau, t_rst, M, fit residual, mapped error);
       linearity rows
   * - C3
     - Typical corner, -0.95 ns. The comparator's tail floated in reset, so the charge its
       pair returned to the floating plates depended on history, and one decision 1.5 mV
       from its threshold moved the endpoint code and the fit by 0.7 LSB.
     - serious
     - The tail is pulled to VSS with the drains in reset. Offset and kickback are
       measured from floating 2.7 pF plates at common modes from 0.1 to 0.6 V.
     - ``comparator`` bench (kickback figures, ``comparator_offset`` over 30 seeds); the
       fine endpoint at tt
   * - C4
     - Mismatch seed 5 read 104 where 121 was due. The output register loaded on ENDD, the
       edge that also ended busy and cleared the code register, and the simulator's step
       decided the race.
     - serious
     - Each code bit is a latch that closes on its own decision and opens again only when
       busy falls, so nothing clears the code while it is read. The result is loaded on
       ENDA, one cell before busy falls, and ENDA, ENDD and VALID reach the controller
       through clock buffers.
     - ``dout_decisions`` rows (fine, coarse, five seeds): conversions whose DOUT differs
       from the decisions read at each rising VALID; the speed bench at tt rerun at a 20 ps
       maximum step; the logic bench (DOUT against a reference model)
   * - C5
     - The kit's cell netlists carry no junction areas, and minimum cells drove analog
       nets (RSTTOP from o21ai_0, CLKC from nor4_1, P and N plate controls from different
       cells).
     - serious
     - Every controller output into an analog block goes through a buffer sized for its
       load, the same cell for P and N, in the top level. ``tools/cells.py`` writes the
       controller's cells with junction areas by rule at build time.
     - ``speed``, ``fine`` at slow and the residue rows, all on the annotated cells

Findings on the signed-off converter
------------------------------------

The converter of commit 7468ba4, with the drawn array, the model, the logic bench and the
flow, was read in the same way, with its clean-clone sign-off run, traces at every corner,
per-block supply meters and cut-down decks at three time steps. Six findings came out.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - Slow corner, fine range. At a 100 ps maximum step the held plate difference landed up
       to 0.9 code from its converged value (+823 ps held +64.80 codes against +65.43 at
       20 ps), and that one code alone made 2.701 LSB.
     - serious
     - Every whole-converter deck places a breakpoint every 35 ps from 0.1 ns before each
       rising input edge to 5 ns after it, so the step stays under 20 ps from the first edge
       to the first decision. Each deck prints the held difference of every conversion in
       codes of its own DAC step.
     - the ``conversion_error`` rows (fine, coarse, ripple, speed, edges, five seeds):
       conversions whose code is more than one code from the held difference; the fine bench
       rerun at a 10 ps maximum step at tt and slow for its first four conversions (the
       simulation cost note)
   * - E2
     - Power-up at slow. The comparator pair's well sits behind 95 kohm and 5.7 pF, and after
       a VDD ramp the tail junction is forward biased by 0.68 V for microseconds.
     - serious
     - A PMOS from VDD to the well, gated by RST_N, holds the well on VDD while RST_N is
       low, and the datasheet asks for RST_N low from the start of the ramp until 0.2 us
       after it. The filter resistor grew from 200 to 210 um to keep the supply coupling
       into the plates at or below what it was.
     - the powerup bench (10 ns and 1 us ramps from 0 V): ``powerup_codes`` and
       ``powerup_junctions``; the junction row is missed by junctions outside the well
       (``powerup_junctions`` on ``signoff/pending``)
   * - E3
     - The PFD's 120 pF MIM supply filter takes 57,600 um2, more than the drawn array, for
       about 0.1 code.
     - serious
     - Not built yet. Two cuts moved the switch drivers off VDDF and filtered the PFD with
       12.8 pF, then with 7.1 pF for each input's buffer and flop and 2.9 pF for the shared
       gates, all MOS capacitance. The first moved M by 13 codes at slow, the second by 0.9
       to 3.4 codes at the three corners (the failure note on the shared PFD rail), so
       neither was kept.
     - the frontend bench's M and step at zero before and after; ``pfd_filter_area`` on
       ``signoff/pending``
   * - E4
     - The model rows tested little. Agreement ran at tt only, where the model read one code
       high at 6 of 16 delays, the model SNDR at slow equalled an ideal quantizer's at that
       gain, and the model dropped the residual of the single exponential.
     - serious
     - The model takes the front end's measured residual and the DAC step of the plate
       difference; the agree bench compares the held differences before the first decision;
       the model bench prints the ideal quantizer's SNDR beside its own.
     - ``held_agreement`` (at most half a code at tt); ``make agree CORNER=slow|fast``
       recorded in the model note; ``sndr_ideal_db``
   * - E5
     - VREF drooped 41 to 61 mV while the plates charged at slow, through the bench's 10 ohm
       and 1 nH, and M moved with it, so the gain depended on a source impedance that the
       datasheet did not give.
     - moderate
     - The datasheet states the VREF source for which the figures hold, 5 to 15 ohm with
       0.5 to 1.5 nH, and the 10.9 pF that the DAC drivers put on the pin. A local reservoir
       for the charging switches (94 pF of thin-oxide MOS capacitance behind 22 ohm) took the
       source out of M but lost model_sndr at slow and, with the raised gain, two mismatch
       seeds at tt, so it was not kept (the attempts note, margin section).
     - the frontend bench at 5 ohm with 0.5 nH, 10 ohm with 1 nH and 15 ohm with 1.5 nH at
       every corner (the datasheet's reference section and the failure note on the reference
       impedance)
   * - E6
     - Slow corner, the whole fine deck at 20 ps: 2.123 LSB, turning on whether the top
       code reads 201 or 202. The row sat on its quantization floor with no margin.
     - serious
     - Not mended. The attempts for margin (the reference reservoir and a gain that uses the
       fast corner's spare codes), each judged by the front end's error before quantization
       and by the pass fraction over the code grid's phase, met the slow row in the whole
       converter but lost two rows that were met, so they were not kept. On the design
       without them the sampling windows read 1.083 LSB at slow, met, with a pass fraction of
       0.39 over the grid's phase: met on its floor, without margin, and with all
       sixteen codes at a 10 ps step it reads 1.504 LSB, which misses it
       (``fine_slow_endpoint`` on ``signoff/pending``).
     - ``linearity_fine`` at slow at the accurate step; the pass fractions in the attempts
       note
   * - E7
     - ff, -40 C, 1.98 V: +-full scale held 131.6 (fine) and 132.8 (coarse) DAC steps (ends
       bench, schematic), so in-range delays read 0 or 255 with OVR.
     - serious
     - Not mended; the datasheet states the limits (``range_ends`` pending).
     - ``range_ends``

Status of the covers
--------------------

From the clean-clone sign-off run named in the README (commit fc69fd5, schematic, with the
array extracted from its layout, the whole-converter decks with their sampling windows; the
model on block runs of the same run), and the runs the notes in ``doc/failures`` name:

- D1 and D3: the gain is centred so that +-1 ns at the fast corner reads within 1 to 254 in
  both ranges (fine 10 to 245 and coarse 9 to 246 at +-0.95 of full scale).
- D2 and D11: at slow +-0.95 ns uses about +-74 codes, up from +-51. The coarse row is met at
  every corner. The fine row reads 0.797 LSB at tt, 1.083 at slow and 1.012 at fast; at slow
  it is met without margin (E6). The model's SNDR is 45.74 dB at tt and 44.26 dB at slow,
  so the slow corner meets 44 dB by 0.26 dB, as the plan expected. The 120 pF PFD supply
  filter narrowed the spread of M over the corners from 10% to 5%.
- D4, D6, D7, R1, R2 and R3: the edges bench's cases 0 to 8 at every corner. The repeat of
  the first delay after a RST_N pulse (C1) has its own row and reads the same code at every
  corner. The logic bench's reset test passes on the RTL and on the synthesised cells.
- D5: the logic bench, with RANGE changes at random times, reads no failure.
- D8 and R5: the ripple spread is 1 at slow and 1 at fast, which meets the row.
- D9 and D10: the comparator offset sigma is 1.82 mV over 30 seeds against the 1.5 mV of the
  budget, traded for power (the comparator note on the weak tail). The five mismatch runs of
  the fine bench read 0.897 to 0.960 LSB.
- C1: the plate residue rows, met with the supply ripple on as well (the comparator pair's
  well is filtered); C4: the DOUT-against-decisions rows (zero at every corner and seed) and
  the logic bench; C2: the frontend bench; C3: the comparator bench's kickback figures;
  C5: every whole-converter bench runs on the annotated cells.
- R4: the model's dense sweep reads 1.866 LSB at tt, 2.102 at slow and 1.203 at fast against
  1.5, because every point's quantization counts and the end codes are 1.4 to 1.6 LSB wide.
  The code centres err by at most 0.60 LSB.
- E1: the conversion_error rows read zero at every corner and seed; the 10 ps rerun of the
  fine bench's first four conversions agrees in seven of eight codes and explains the
  eighth. E4: held_agreement reads 0.196 codes at tt (clean-clone run of commit a5378c0), and ``make agree`` 0.337 at slow and
  0.367 at fast. E5: the datasheet's reference section. E3 stands on the pending list.
- E2 (the powerup bench in the clean-clone run of commit a5378c0): every conversion after both
  ramps reads the settled code at tt, slow and fast, and the comparator well's junctions stay
  within 183 mV (tt), 224 mV (slow) and 161 mV (fast) of forward bias. The junction row is
  missed by other junctions of the converter, 623, 658 and 661 mV (the failure note on
  junctions around power-up), so it stands on the pending list.
