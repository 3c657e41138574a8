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

The row is out of reach in this architecture, and it stays on the pending list with its best
figure at slow, 2.167 LSB (1.815 at tt, 1.012 at fast, attempt 4). The slow corner uses
+-73.5 codes at +-0.95 ns, where quantization and the endpoint fit alone give a median worst
error near 1.3 LSB. On top of that, M drifts over the corners, because the 180 um switches
need a gate pulse of about 0.3 to 0.5 ns to turn fully on, so t_rst/tau is largest at slow.
With the 30 pF filter the fixed map constant (264) left 0.69 to 0.71 LSB of error before
quantization at slow and fast, and with 120 pF the constant 272 still leaves 0.55. A gain
trim or a ninth decision would be needed, and the specification has neither. The map
constant cannot rescue the row either: with the codes of the clean-clone run of commit
2f2107e, 240 gives 1.91 LSB at slow but 2.76 at fast, and every value from 260 to 276 leaves
slow above 2.3 LSB.

The controller change of commit 2ddd225 (the release of RST_N runs the end phase, and DN
enters the time-out) was no attempt on this row, but it moved single codes. Its clean-clone
sign-off run reads 0.916 LSB at tt, which meets the row there, 2.701 at slow and 1.204 at
fast. At slow the last two codes are 192 and 202, a step of 10 where 8 or 9 are due, and
the endpoint fit through 202 puts the delay before it at -2.70 LSB. A code at the ends of
the slow range is about 1.65 LSB wide, so one code more or less at an endpoint moves the
whole fit by that much.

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

CI time
-------

CI may take 150 CPU-minutes, so that it finishes within 120 minutes on a two-core machine.
It takes more than twice that: the clean-clone run of commit b6b4201 took 345 CPU-minutes
(46 min 24 s on 8 cores), and the run of commit 2ddd225, with the model, agreement, logic and
flow benches added, took 389 CPU-minutes (56 min 46 s). A 16-conversion whole-converter run
costs about 20 minutes of CPU, and CI runs 20 whole-converter decks (the fine bench at three
corners and five seeds, coarse and edges at three corners, ripple at two, speed at three and
the agreement bench at tt). The model bench adds about 3 CPU-minutes at each of its three
corners and again at two under its planted fault, and the flow about 4.

1. Simulator options on a three-conversion deck of the first cut: bypass, looser truncation
   and reltol, rshunt, gear integration, itl4 and abstol. Every option that cut the
   iterations by more than a few percent moved or broke codes (the simulation cost note).
2. The maximum step and device bypass on the speed deck of commit a80a7f2. A 250 ps step
   saved 20% of the analysis but doubled the plate residue figure, and bypass saved 13 to 15%
   but moved five of 48 fine-bench codes by one. Neither is used.
3. A smaller controller: the eight code bits became latches, which took the controller
   from 1,387 to 1,199 transistors and the whole converter from about 1,700 to 1,500.

The row is out of reach with this specification. Device evaluation is three quarters of the
analysis time and scales with the transistor count, the step is set by the circuit's own
activity, and the controller, simulated as sky130_fd_sc_hd cells with junction areas, holds
most of the transistors. The rows that the specification asks for need the 20 runs.
