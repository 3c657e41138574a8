Controller flow
===============

The controller (``rtl/tdc_ctrl.sv``) is placed and routed on its own by the kit's stock
OpenROAD-flow-scripts on sky130hd. ``tools/flow.py`` runs the flow with
``flow/config.mk`` in a work folder of its own (``build/flow`` for ``make flow``, the run
folder under sign-off), and then times the routed block with OpenSTA once at each corner.
It prints the routed DRC and antenna violations and the worst setup and hold slack, and it
stops with an error when the flow fails or a report is missing.

Event clocks
------------

The controller has no clock. Every register is clocked by the event that it records, so
the constraints (``flow/constraint.sdc``) give each event a clock whose period is the
spacing that the analog timing gives at the slow corner.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Registers
   * - valid
     - 7.69 ns (13 a sample)
     - the decision shift register; the code latches through a generated clock on their
       enables, added once the tree is built
   * - sampled, timeout
     - 100 ns
     - start toggle; timeout also clocks the lone-edge flags
   * - enda
     - 100 ns, one cell period after the last decision
     - result register
   * - endd
     - 100 ns, two cell periods after ENDA
     - end toggle, range register, release of a reset

The decisions come about 7.9 ns apart at slow (a 75 ns conversion in the speed bench,
extracted array, clean-clone run of commit b6b4201, less about 12 ns of end phase and
re-arm), so we run VALID slightly faster, at 13 edges a sample, which makes every pair of
clocks repeat once a sample. OUTP is an input delay against VALID with a 0.17 ns lead,
smaller than the 0.30 to 0.46 ns that the comparator bench reads (schematic, run on commit
5d6094d), to cover the wires. The plates, ENDIN and CLKC must follow their event within
one cell period. RST_N and RANGE come from the system's own clock and get only a bound on
their spread into the registers.

Code latches
------------

Each code latch closes on the step bit that its own VALID edge sets, so its hold check is
the time OUTP stays put after that edge. The comparator holds OUTP until CLKC falls. After
decisions 1 to 7 that is when DLY drops CLKC, a delay-cell period after VALID, and the
minimum input delay on OUTP is that period at fast (2.68 ns). After the eighth decision
step[8] drops CLKC at once, so OUTP falls much sooner:

.. list-table::
   :header-rows: 1

   * - OUTP falls after
     - fast
     - slow
   * - VALID, decisions 1 to 7
     - 2.998 ns
     - 3.806 ns
   * - VALID, decision 8
     - 0.665 ns
     - 1.320 ns
   * - CLKC at the comparator, any decision
     - 0.183 ns
     - 0.339 ns

These are the shortest of the decisions that read 1 in the fine, coarse and speed benches
(fine alone at slow), schematic, in the clean-clone run of commit 6a30807, read from the
benches' traces by ``tools/outp_hold.py``. A fixed input delay against VALID can't serve
the eighth latch at both corners. With 0.665 ns the check fails at slow, where the latch
closes about 1.3 ns after VALID on the routed block, and 1.320 ns would be optimistic at
fast. We
therefore time that latch from its own closing edge: OUTP gets a second minimum input
delay of 0.18 ns against the latch-enable clock, which carries the corner through the
step register, and the gate and buffer from step[8] to CLKC only add to it. Each latch
keeps exactly one hold check from OUTP, a cell period after VALID for the first seven and
0.18 ns after its own closing edge for the eighth, and the SDC stops with an error if it
can't find the eighth latch (``code[0]$_DLATCH_N_``) or the other seven.

With these constraints ``make flow`` on commit 8db7008 reads 0.35 ns of hold slack on the
eighth latch at fast and 0.78 ns at slow, against 2.37 and 1.94 ns at the earliest for the
other seven. The worst slacks of the block are 0.232 ns of setup at slow (timed_out to a
bottom-plate output) and 0.254 ns of hold at fast (into the step register).

RANGE is taken on ENDD with no clock of its own, so the constraints only bound its spread.
The datasheet gives the time it must settle before ENDD and DONE, from the routed block.

A second edge can meet the time-out at any instant. The time-out flop then takes either
the lone edge or the sample, and both read with the right sign, so UP, DN and SAMPLED have
no timing check into that flop. A code latch that is still open when OUTP settles shows
zero slack in OpenSTA, so the slack script counts the time it can still borrow before the
latch closes.

Corners
-------

The flow repairs and times the slow and fast corners with a 5% derate on cell and net
delays. The kit has Liberty views at ss, 1.60 V and -40 C and at ff, 1.95 V and 100 C,
which are the nearest to the converter's slow (1.62 V, -40 C) and fast (1.98 V, 125 C)
corners. OpenSTA reads one corner a session, because a generated clock's latency mixes
corners otherwise.

Flow settings that differ from the stock ones
---------------------------------------------

- ``SYNTH_HDL_FRONTEND = slang``. The native frontend warns of every latch, even one
  written with ``always_latch``, and ``make rtl`` reads the RTL with read_slang as well.
- ``SYNTH_CANONICALIZE_TCL = flow/async_load.tcl``. The range register is written as a
  flip-flop with an asynchronous load of RANGE, which Yosys's dfflibmap leaves unmapped
  (``$_ALDFF_PN_``), so the hook turns it into a flip-flop with set and reset first, the
  same sky130_fd_sc_hd__dfbbp_1 as before. The older form with two asynchronous loads is
  refused by read_slang and drew a warning from the native frontend.

- ``CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay``. With the
  default arguments TritonCTS split ENDD into a register tree and a two-sink tree that it
  took for macros, balanced them with 365 delay buffers, and detailed placement then
  failed (DPL-0036).
- The latch-enable clock is created only after the tree is built. Created earlier, it made
  TritonCTS buffer the decision nets as clock nets, and the post-tree ``repair_timing``
  stopped on an assertion in OpenSTA.
- ``SKIP_CTS_REPAIR_TIMING = 1``, with ``flow/post_cts.tcl`` reading the constraints again
  and repairing timing once the tree exists.

``make lvs`` of the flow fails as installed and is not run. The routed block is not part
of the converter's layout, because only the capacitor array is drawn.
