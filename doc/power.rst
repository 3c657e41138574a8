Power of the delay cells and the controller
===========================================

The power row (fine.power_uw at tt, 300 uW) read 297.1 uW in the clean-clone CI run named in
the README. This note covers two changes that take the delay cells and the controller down,
and the per-block split that guided them. Every figure here is schematic (transistors with
junction areas, the controller as its synthesised cells, the array extracted) from the speed
bench at tt, three conversions, run with
``signoff sim signoff/tdc.toml speed --corner tt --samples 0`` on the commit named.

Split by block
--------------

The split comes from a copy of the speed bench's flattened run deck with a 0 V source in the
VDD and VREF pins of every block of ``tdc`` and of every cell of ``tdc_ctrl``. The copy is a
measurement aid only and is not kept in the project. It reproduces the bench's own figure
within 0.2 uW.

.. list-table::
   :header-rows: 1

   * - Block
     - Before (ef6e7ec), uW
     - After (4a35662), uW
   * - Comparator
     - 83.0
     - 82.9
   * - Controller cells
     - 64.3
     - 47.4
   * - PFD with the switch gate drivers
     - 40.2
     - 40.2
   * - Delay cells with their bias
     - 30.9
     - 15.9
   * - Crossing and clock buffers
     - 18.0
     - 18.1
   * - DAC driver inputs (VDD)
     - 6.6
     - 6.6
   * - Bottom plates (VREF)
     - 36.7
     - 36.7
   * - RC charging (VREF)
     - 19.2
     - 19.2
   * - Total
     - 298.9
     - 266.9

The bench itself read 298.94 uW before and 267.08 uW after. The fine bench at tt, the power
row proper, read 267.49 uW on commit d65a735 (``signoff sim signoff/tdc.toml fine --corner
tt --samples 0``), 10.8% under the limit against the aim of 15%.

Delay cells
-----------

Each of the four cells carried its own beta-multiplier bias, about 5 uW each. The bias now
sits in its own block, ``tdc_dbias``, with the start-up circuit, and the cells keep only
their two mirror units, the switch and the detector. The bias line is decoupled to VDD by a
75 fF MIM capacitor, so the mirrors' gate-source voltage follows supply ripple and one
cell's switch edge moves the line little. The shared bias took the delay cells from 30.9 to
15.9 uW in the split, and the speed bench from 298.94 to 283.83 uW (commit 0f860a6).

The first shared version was slower by a fixed 0.2 ns in every cell. The failure note on the
shared bias gives the cause, and the trim gate's base width was cut to restore the delay.

The ``dcell`` bench fires the four cells on one bias, first each alone and then with the
time-out cell started inside a train of decision pulses and the end cell started 0.3 ns
after a decision edge. Its coupling figure is the largest relative shift of any delay
between the two cases. The same bench with the old cells, each on its own bias, was run from
the same generated deck for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - One period, ns (old / new)
     - Three periods, ns
     - One period, end, ns
     - Two periods, ns
     - Coupling, % (old / new)
     - Idle, uW (old / new)
   * - tt
     - 2.613 / 2.637
     - 8.508 / 8.626
     - 2.628 / 2.678
     - 5.604 / 5.676
     - 3.46 / 3.17
     - 20.4 / 5.4
   * - fast
     - 2.695 / 2.653
     - 8.800 / 8.733
     - 2.708 / 2.683
     - 5.769 / 5.750
     - 2.62 / 3.09
     - 38.1 / 13.5
   * - slow
     - 3.291 (new)
     - 9.043 (new)
     - 3.344 (new)
     - 6.321 (new)
     - 2.52 (new)
     - 3.3 (new)

The old cells did not run at slow in this deck, because ngspice stopped on a model check of
the start-up device in their instance. At slow the startup bench stands in for the
comparison. Most of the coupling is there with separate biases as well, so it does not come
from the shared line. The new cells stay within 2% of the old delays at tt and fast.

The startup bench now ramps the shared bias with all four cells on its line. Its row reads
the larger delay of the two ramps, which is now the slow ramp's at every corner (commit
0f860a6, ``signoff sim signoff/tdc.toml startup --corner C --samples 0``).

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_ns, before (README)
     - Slow ramp, ns
     - Fast ramp, ns
   * - tt
     - 2.61
     - 2.614
     - 2.309
   * - slow
     - 3.238
     - 3.255
     - 2.679
   * - fast
     - 2.68
     - 2.646
     - 2.478

With its own bias each cell read the same delay after both ramps (2.609 and 2.61 ns at tt).
The shared bias, with four times the mirror gates and the 75 fF line capacitor, has not
settled 40 ns after the 10 ns ramp, and the cell is 6 to 18% fast there. The row is met with
room, but the first conversions after a fast power-up run with shorter decision spacing.
The controller's flow constraints use 3.24 and 2.68 ns for the settled cell at slow and
fast, which the new cells match within 1.3%.

Controller
----------

In the split, the eight step flip-flops took 18.6 uW and the eight code latches 16.6 uW of
the controller's 64.3 uW. Every code latch stayed open until its own decision, so each OUTP
edge passed through all the latches still open into the result multiplexer, the OVR
compare and the plate gates. Each latch now opens with the decision before its own and
closes on its own, which took the latches to about 8 uW and the controller to 47.4 uW. The
speed bench read 267.08 uW (commit 4a35662), with the same codes and 53.68 ns against
54.00 ns.

The step register still clocks all eight flip-flops on every VALID. Splitting it into two
halves behind a latch-based clock gate passed the logic bench, but the flow failed, as the
failure note on the gated step register says, and the change was not kept.

Figures after both changes
--------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before
     - After (4a35662)
   * - speed, power_uw
     - tt
     - 298.94
     - 267.08
   * - speed, conv_ns
     - tt
     - 54.00
     - 53.68
   * - speed, conv_ns
     - slow
     - 74.03 (README)
     - 73.70
   * - speed, codes
     - tt
     - 128, 127, 219
     - 128, 127, 219
   * - fine, power_uw
     - tt
     - 297.1 (README)
     - 267.49
   * - fine, error_lsb
     - tt
     - 0.797 (README)
     - 0.599
   * - fine, residue_mv
     - tt
     - 0.170 (README)
     - 0.166
   * - fine, bad_codes
     - tt
     - 0
     - 0
   * - logic, failures
     - none
     - 0
     - 0
   * - flow, violations
     - none
     - 0
     - 0
   * - flow, setup_slack_ns
     - none
     - 0.194 (README)
     - 0.2065
   * - flow, hold_slack_ns
     - none
     - 0.250 (README)
     - 0.2637
