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
     - ``edges`` (RANGE is static there); logic bench with random RANGE changes not built yet
   * - D6
     - Delay of +30 ns every period: the next STOP pairs with the next START and the codes
       alternate with the wrong sign.
     - serious
     - A time-out chain of three delay cells closes a lone first edge in its own period
       as 255 or 0 with OVR.
     - ``edges`` cases 3 to 6
   * - D7
     - Power-up with UP high. RST_N only returned the logic to idle, so TOPP charged to VREF.
     - minor
     - RST_N low forces ARM low, RSTTOP on and the bottom plates to VSS.
     - ``edges`` case 7 (RST_N in a sample); Icarus reset test not built yet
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
     - model not built yet
   * - R5
     - The range steering gates sat in the timing path on raw VDD and moved the delay by
       12 ps on a ripple edge.
     - serious
     - ``tdc_pfd`` exports its filtered supply (VDDF) and the steering in ``tdc_rcsw``
       runs on it. The ripple bench puts its first ripple edge on the first START.
     - ``ripple`` at slow and fast

Status of the covers
--------------------

From the clean-clone sign-off run of commit 0c2db82 (schematic):

- D4, D6, D7, R1, R2 and R3: the edges bench gives no faulty case at tt, slow and fast.
  On the way there the bench found two faults in the first PFD flops (a short STOP pulse cut
  DN, and leakage at 125 C made false edges), both fixed and described in the failure notes.
- D1 and D3: the coarse range at fast uses codes 10 to 245 for +-3.8 ns and meets its
  linearity row (0.813 LSB), and the fine range at fast meets its row (0.963 LSB).
- D2 and D11: the fine and coarse rows miss at slow (5.711 and 5.746 LSB). At ss and -40 C
  the time constant is 1.7 times typical rather than the plan's 1.34, so +-0.95 ns uses only
  +-51 codes. The fine row also misses at tt (2.094 LSB), where one code at an end point moves
  the endpoint fit by more than 1 LSB. These rows stand on the pending list.
- D8 and R5: the ripple row is met at fast (spread 0) and missed at slow (spread 3).
- D9 and D10: the comparator offset sigma is 3.0 mV, twice the 1.5 mV the budget needs, and
  linearity_mismatch is missed (three of five seeds). The input pair uses low-threshold
  devices to work at ss and -40 C, and their mismatch coefficient is almost twice that of the
  standard ones, so area alone cannot reach 1.5 mV at the planned power.
- D5: RANGE is registered on ENDD and loaded asynchronously while RST_N is low. The logic
  bench with random RANGE changes is not built yet.
- R4: not built, it waits for the model.
