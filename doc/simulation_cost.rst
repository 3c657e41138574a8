Simulation cost
===============

A whole-converter run is the unit of CI time. The fine bench at tt (16 conversions,
1.66 us of transient) took 15 min 38 s on one thread for the first cut (``signoff sim
signoff/tdc.toml fine --corner tt --samples 0``, schematic, with other simulations on the
machine). We measured where that time goes on a cut-down copy of the same deck, three
conversions (360 ns) at tt, and tried each lever on it.

Where the time goes
-------------------

.. list-table::
   :header-rows: 1

   * - Run (three conversions, first cut, tt)
     - Newton iterations
     - Timepoints (rejected)
     - Transient time
   * - as in CI (KLU)
     - 14,930
     - 2,966 (828)
     - 196 s
   * - a second, idle copy of the controller added
     - 14,790
     - 2,921 (817)
     - 357 s
   * - the same with ``bypass=1``
     - 14,526
     - 2,909 (796)
     - 275 s
   * - the same with the idle copy on its own ideal supply
     - 15,249
     - 2,987 (839)
     - 264 s

An idle copy of the controller's 1,250 transistors costs as much as the rest of the circuit
together, so the controller's cells set the cost of every Newton iteration. ngspice's
device bypass skips little of it, even on a quiet supply. Each accepted timepoint takes
about five iterations, and the steps during a conversion average 110 ps, set by the
activity of the circuit itself: with the package inductor replaced by a short, or with
400 pF of damped decoupling added on the die, the step count falls by only 11%.

Simulator options
-----------------

Each option was judged by the codes it gives as well as by its time. On the first cut the
three codes of the cut-down deck were 47, 55, 65.

.. list-table::
   :header-rows: 1

   * - Options added to ``klu``
     - Transient time
     - Codes
   * - ``bypass=1``
     - 165 s
     - 46, 56, 65
   * - ``bypass=1 trtol=10``
     - 152 s
     - 46, 56, 66
   * - ``bypass=1 trtol=15``
     - 131 s
     - 41, 47, 62
   * - ``bypass=1 trtol=10 reltol=2e-3``
     - 135 s
     - 0, 44, 44, 238 (a false conversion)
   * - ``bypass=1 trtol=15 reltol=2e-3``
     - 103 s
     - 29, 24, 29, 69
   * - ``bypass=1 trtol=15 rshunt=1e10``
     - 126 s
     - 73, 55, 65 (the first conversion late)
   * - ``bypass=1 itl4=30``
     - 192 s
     - 46, 56, 65
   * - ``bypass=1 abstol=1e-10``
     - 176 s
     - 46, 56, 65

Looser tolerances break the conversion outright, so they are not used. ``bypass`` and
``trtol=10`` move codes by one on the first cut, where decisions within a few mV of the
threshold depended on history in the comparator (C3 in the design review). Times in this
table carry about 15% of noise from other runs on the machine.

With the sampling windows we tried the integration method and the truncation tolerance once
more, on the speed deck at slow of the clean-clone run of commit 6a30807 (plain ngspice with
the sign-off command's start-up file and ``rusage``, five runs side by side; schematic, with
the array extracted). The iteration counts do not depend on the load of the machine.

.. list-table::
   :header-rows: 1

   * - Options added to ``klu`` (speed deck, slow)
     - Newton iterations
     - Time points (rejected)
     - Held at +2, -2, +900 ps (codes)
   * - none, as signed off
     - 23,274
     - 6,093 (241)
     - +0.08, -0.34, +70.83
   * - ``method=gear``
     - 27,786
     - 7,495 (882)
     - +0.07, -0.42, +70.74
   * - ``trtol=10``
     - 22,234
     - 5,830 (109)
     - +0.06, -0.34, +70.87
   * - ``method=gear trtol=10``
     - 25,429
     - 6,832 (599)
     - +0.09, -0.41, +70.69

Every run reads codes 128, 127 and 198. Gear integration rejects more than three times as
many time points as the trapezoidal rule here and costs a fifth more, and ``trtol=10``
saves 4.5%, less than the spread of CPU time between two clean-clone runs of the same
commit (512 and 573 CPU-minutes). Neither is used.

Maximum step
------------

The whole-converter decks ran at a 1 ns maximum step. The plate residue that the benches now
print turned out to depend on it: the charge that the reset switches leave on the floating
plates when RSTTOP falls is resolved by the step, and at 1 ns the residue carried up to
0.9 mV of error (crossed-corner runs). On the speed deck at fast (three conversions, same
revision, plain ngspice with ``rusage``), a 100 ps maximum step took 18,273 iterations and
288 s of CPU against 16,003 and 247 s at 1 ns, and read a residue of 0.017 mV against
0.643 mV, with the same codes. The decks run at 100 ps, for 17% more time.

On the fine bench the change moves some codes by one. The same commit (2f2107e) was run at
1 ns beside the clean-clone sign-off run at 100 ps (``signoff sim signoff/tdc.toml fine
--corner C --samples 0`` on a clone whose fine deck had its maximum step set back to 1 ns):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes that differ (delay: 100 ps, 1 ns)
     - error_lsb, 100 ps and 1 ns
   * - tt
     - -823 ps: 43, 44; -697 ps: 55, 54; -570 ps: 66, 65; +950 ps: 223, 222
     - 1.467, 1.181
   * - slow
     - +443 ps: 165, 166; +823 ps: 192, 193
     - 2.372, 2.372
   * - fast
     - -950 ps: 11, 10; +823 ps: 233, 232
     - 1.502, 1.341

Every difference is one code. At 1 ns the charge that the reset leaves on the plates carries
up to 0.9 mV of step error, a quarter of an LSB on the plates, and the converter reads the
same delay one code apart from sample to sample at slow even with identical inputs (the
attempts note on the ripple row), so a code that sits near a decision threshold moves with
the step. The 100 ps codes are the ones signed off. Moving an end code by one moves the
endpoint fit, which is why the fine row at tt and fast moves by 0.16 to 0.29 LSB.

Sampling windows
----------------

At a 100 ps maximum step the held plate difference of the whole converter at slow landed up
to 0.9 code from its converged value (E1 in the design review). We compared the ways of
resolving the sampling window on the speed deck at slow (three conversions at +2, -2 and
+900 ps, the deck of commit 7468ba4 in plain ngspice with ``rusage``), against the same deck
at a 10 ps maximum step everywhere. The held difference is read where ARM falls, after the
switches have opened and before the first comparator clock.

.. list-table::
   :header-rows: 1

   * - Run (speed deck, slow)
     - Held difference at +2, -2, +900 ps (mV)
     - Newton iterations
     - Largest step in a window
   * - 10 ps maximum step everywhere
     - 0.269, -1.156, 265.040
     - 104,870
     - 10 ps
   * - 20 ps everywhere, reltol 1e-4
     - 0.229, -1.199, 265.070
     - 65,981
     - 20 ps
   * - 20 ps everywhere
     - 0.329, -1.244, 264.963
     - 59,241
     - 20 ps
   * - 100 ps (the decks before)
     - -0.572, -0.920, 263.742
     - 18,357
     - 100 ps
   * - 100 ps, reltol 1e-4
     - 0.245, -1.190, 264.892
     - 41,850
     - 100 ps
   * - 100 ps, a breakpoint every 20 ps in the windows
     - 0.262, -1.077, 265.078
     - 26,300
     - under 20 ps
   * - 100 ps, a breakpoint every 35 ps in the windows
     - 0.288, -1.290, 265.261
     - 22,774
     - 18.7 ps
   * - 100 ps, a breakpoint every 40 ps in the windows
     - 0.050, -1.169, 263.901
     - 22,020
     - 21.2 ps
   * - 250 ps, a breakpoint every 35 ps in the windows
     - 0.288, -1.279, 264.682
     - 18,177
     - 18.7 ps

One code at slow is about 3.8 mV. A breakpoint makes ngspice restart its step at a tenth of
the spacing and double it from there, so a spacing of 35 ps gives steps of at most 18.7 ps
and about 7.6 ps on average. The decks therefore place a breakpoint every 35 ps (a PWL source
that drives only a resistor) from 0.1 ns before every rising input edge to 5 ns after it,
which covers the first decision at slow, 4.8 ns after the later edge. The held differences
then agree with the 10 ps run within 0.22 mV (0.06 code), where the decks before missed by up
to 1.3 mV. The windows cost about a quarter more iterations on this deck. The 40 ps spacing
shows that a step just over 20 ps can already miss by 1.1 mV.

A 100 ps step also stretches the conversion itself: the delay cells' slow ramps are
integrated coarsely, and the speed deck at slow reads 73.90 ns (100 ps) against 71.86 ns
(10 ps). The conversion-time figure is therefore about 3% pessimistic.

The fine bench at 10 ps
-----------------------

The fine deck was rerun with a 10 ps maximum step everywhere (``tran 10p ... 0 10p``, the
window source held at 0 V, because its breakpoints add nothing at that step) at tt and at
slow, through ``signoff sim signoff/tdc.toml fine --corner tt,slow --samples 0`` with the deck
edited, and compared with the sign-off deck's codes and held differences (windows). A whole
16-conversion run at 10 ps takes about 150 CPU-minutes, so the record is made of four runs of
four conversions each. The first four conversions are the first 460 ns of the full deck, on
the sources of commit ac5b443. Conversions 5 to 8, 9 to 12 and 13 to 16 each ran as a deck of
their own four delays, started from reset, on the sources of commit a8ab85a (the circuits of
ac5b443), about 40 CPU-minutes each. Those twelve conversions therefore follow a reset or
their own deck's previous sample, not the full deck's history. The sign-off columns are the
clean-clone run of commit fc69fd5 (the same circuits). Every run here is schematic, with the
array extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Delay (ps)
     - tt, 10 ps
     - tt, windows
     - slow, 10 ps
     - slow, windows
   * - -950.0
     - 33 (-94.81)
     - 33 (-94.68)
     - 54 (-74.06)
     - 53 (-74.14)
   * - -823.3
     - 43 (-84.37)
     - 43 (-84.29)
     - 62 (-65.56)
     - 62 (-65.69)
   * - -696.7
     - 54 (-73.31)
     - 54 (-73.26)
     - 71 (-56.68)
     - 71 (-56.61)
   * - -570.0
     - 66 (-61.59)
     - 66 (-61.68)
     - 80 (-47.41)
     - 80 (-47.54)
   * - -443.3
     - 78 (-49.18)
     - 79 (-49.08)
     - 90 (-37.72)
     - 90 (-37.83)
   * - -316.7
     - 91 (-36.20)
     - 91 (-36.17)
     - 100 (-27.68)
     - 100 (-27.71)
   * - -190.0
     - 105 (-22.48)
     - 105 (-22.44)
     - 111 (-17.05)
     - 110 (-17.18)
   * - -63.3
     - 120 (-7.85)
     - 120 (-7.94)
     - 122 (-5.95)
     - 121 (-6.00)
   * - +63.3
     - 135 (+7.83)
     - 135 (+7.94)
     - 133 (+5.80)
     - 133 (+5.90)
   * - +190.0
     - 150 (+22.40)
     - 150 (+22.38)
     - 144 (+16.89)
     - 144 (+17.06)
   * - +316.7
     - 164 (+36.18)
     - 163 (+36.13)
     - 155 (+27.49)
     - 155 (+27.39)
   * - +443.3
     - 177 (+49.28)
     - 177 (+49.18)
     - 165 (+37.61)
     - 165 (+37.77)
   * - +570.0
     - 189 (+61.73)
     - 189 (+61.77)
     - 175 (+47.35)
     - 175 (+47.50)
   * - +696.7
     - 201 (+73.52)
     - 201 (+73.46)
     - 184 (+56.70)
     - 184 (+56.59)
   * - +823.3
     - 212 (+84.61)
     - 212 (+84.54)
     - 193 (+65.62)
     - 193 (+65.74)
   * - +950.0
     - 223 (+95.09)
     - 222 (+94.94)
     - 202 (+74.18)
     - 202 (+74.21)

The held differences of the two steps agree within 0.17 code at every delay. Six of the 32
codes differ, each by one: at tt -443.3, +316.7 and +950 ps, at slow -950, -190 and -63.3 ps.
In each, both held differences lie within 0.2 code of a whole code, where a decision
threshold sits once the comparator's offset is counted, so the step's own error of about
0.1 code decides it. Taken with all sixteen codes of the 10 ps
runs, the fine row reads 1.218 LSB at tt (0.797 in the sign-off deck) and 1.504 LSB at slow
(1.083), computed with ``tdc.conversions.endpoint_errors`` and the map constant 272. The slow
row is therefore met in the sign-off deck and missed by 0.004 LSB at the finer step: it sits
on its quantization floor, and which side of 1.5 it lands on turns on the step (the pending
list). The tt row keeps a margin of 0.28 LSB at either step.

What a run costs now
--------------------

The review fixes added buffers, junction areas and stronger drivers, and took away three
delay cells. The fine bench at tt took 17 min 46 s of CPU at a 1 ns step on the revision
with four delay cells, against 15 min 33 s for the first cut. At the 100 ps step of commit
2f2107e it took 1,438 s of CPU (24 min) with seven other runs on the machine: 21,174
timepoints, 90,009 Newton iterations, 1,117 s of device load and 7.6 s of netlist expansion
(plain ngspice with ``rusage`` on the sign-off run's deck and the sign-off command's
``.spiceinit``).

The later study used the speed deck at tt (three conversions, 360 ns, commit a80a7f2),
where one run is 4 to 5 minutes, in plain ngspice with ``rusage`` but without the sign-off
command's ``.spiceinit``; its codes agree with the sign-off command's run of the same deck.
Matrix load is 73% of the analysis time and the sparse factorization 11%, so the device
count still sets the cost.

.. list-table::
   :header-rows: 1

   * - Change (speed deck, tt)
     - Analysis time
     - Timepoints (iterations)
     - Outcome
   * - none, 100 ps maximum step
     - 211 s
     - 4,496 (18,307)
     - codes 128, 127, 218; residue 0.134 mV
   * - ``bypass=1``
     - 184 s
     - 4,490 (18,478)
     - same codes; residue 0.139 mV
   * - 250 ps maximum step
     - 168 s
     - 3,054 (14,693)
     - same codes; residue 0.298 mV
   * - 1 ns maximum step
     - 160 s
     - 2,792 (14,090)
     - same codes; residue 0.653 mV

A longer step changes the plate residue figure itself, so it stays at 100 ps. Device bypass
was then run on the fine bench at all three corners beside the clean-clone run of the same
netlist. It saved 15% of the analysis at tt (1,288 s against 1,511 s, both runs sharing the
machine), and it moved codes by one: at tt -823 ps read 44 for 43 and -697 ps 54 for 55, at
slow +443 ps read 166 for 165, +697 ps 184 for 185 and +823 ps 193 for 192, and at fast
every code was the same. Those are the delays where the converter already reads one code
apart from one revision to the next, but no run here shows which of the two readings is
right, so bypass is not used.

The controller was made smaller instead. Its eight code bits are now latches that follow
OUTP until their own decision and hold from then on (sky130_fd_sc_hd dlxtn_1), in place of
enable flip-flops with a feedback multiplexer, which also lets the bottom plates switch
without the glitch the flip-flops allowed. The controller went from 1,387 to 1,199
transistors, so the whole converter carries about 11% fewer.

The clean-clone CI run of commit b6b4201, the first with the smaller controller, took
46 min 24 s on 8 cores and 345 CPU-minutes (user and system time of ``.ci/run``, nothing
else on the machine), against 345 CPU-minutes for commit 2f2107e, which shared the machine
with four other simulations. The fine, coarse and ripple runs of that revision took 19.5 to
20.5 minutes of CPU each while eight ran together.

The plan's 6 minutes a run and 150 CPU-minutes for CI are not reached, and the pending list
says so. About 1,500 transistors are evaluated at every Newton iteration, 1,200 of them in
the controller's cells, and the iterations are set by the activity of the circuit. The
specification asks for the controller as sky130_fd_sc_hd cells simulated with junction areas,
and a conversion of eight asynchronous decisions needs some 30 storage cells of at least 18
transistors each, so no controller in those cells brings the run near 6 minutes.

The controller as an event-driven model
---------------------------------------

The lever the attempts note left open was tried outside CI. ``make cosim`` (``tools/cosim.py``)
turns the synthesised netlist into a subcircuit with the ports of the transistor netlist: the
cells run in Icarus inside ngspice through d_cosim, on the kit's functional models, each cell
output behind an inertial delay from the kit's Liberty at the typical corner for its load,
scaled by the delay of a six-cell chain of the kit's cells that the deck simulates from the
rising RST_N (1.158 at tt). The comparator clock's NOR stays transistors, so that DLY reaches
CLKC without the bridges. Each input carries the Liberty capacitance of the pins it drives.
The model draws no supply current.

On the speed deck at tt of the clean-clone run of commit fc69fd5 (plain ngspice with
``rusage``, with three to six other runs on the machine; schematic, with the array
extracted), its tdc_ctrl subcircuit swapped for the model:

.. list-table::
   :header-rows: 1

   * - Controller (speed deck, tt)
     - CPU
     - Time points (iterations)
     - Outcome
   * - transistors, as signed off
     - 392 s
     - 5,942 (23,529)
     - codes 128, 127, 218; held +0.13, -0.28, +91.06; 53.97 ns; 298.9 uW
   * - event-driven model
     - 146 s
     - 9,461 (39,419)
     - same codes; held +0.16, -0.30, +90.83; 53.47 ns; 242.4 uW

A Newton iteration costs a quarter of what it did, but the run takes two thirds more of
them. The cause is XSPICE itself, not the model's outputs: the transistor deck with only the
model's input bridges added, their digital outputs unused, took 8,936 time points and 41,578
iterations, the same with bridges on the five fast inputs alone or on the six slow ones
alone. On a ring of eleven of the kit's inverters at a 100 ps maximum step, ngspice took 214
time points and read a period 7.6% longer than at a 2 ps step, and with one idle bridge on
VDD 1,269 time points and 1.7% longer; at 10 ps both read the same period. With any XSPICE
instance in the deck ngspice limits its steps more closely, so the extra time points buy
accuracy outside the sampling windows rather than waste it.

In an earlier cut of the model the held difference at +900 ps followed its input loads:
+91.14 codes with none, +90.83 with the Liberty pin capacitance and 1 fF a pin, +90.59 with
twice that, against +91.06 for the transistors. A bridge delay under the 100 ps maximum step
lets an output land behind an accepted time point, and the co-simulation then prints a
time-reversal error, which voids a sign-off run. That earlier cut, with 20 ps there, ran the
fine deck at tt in 670 s of CPU and printed such errors; the transistor deck took about
1,600 s in the clean-clone run (its wall time on one thread).

Taken over CI, the model would cost about 190 CPU-minutes for the 20 whole-converter decks
(0.7 CPU-minute a conversion), the power row would still need a transistor run at tt, since
the model draws no current (about 13 CPU-minutes without the windows, as the decks took
before them), and the rest of CI took about 62 in the clean-clone run, so CI would stand
near 265 CPU-minutes against 220. It is therefore not used in the sign-off decks.
