Crossed corners
===============

The three signed-off corners move process, supply, temperature and the passives together.
Slow is ss at 1.62 V and -40 C with the resistors and capacitors high, and fast is ff at
1.98 V and 125 C with them low. The specification allows any supply from 1.62 to 1.98 V, any
temperature from -40 to 125 C and any of the kit's corners, so we ran the shortest bench of
each block once at four corners that cross these factors. These are schematic runs (the
capacitor array extracted from its drawn layout) made once outside CI. The locked corners
and limits are unchanged, and nothing here is part of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - VDD
     - Temperature
     - R and C
     - What it crosses
   * - ss_cold_low
     - ss
     - 1.62 V
     - -40 C
     - typical
     - slow devices and cold, passives apart
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - typical
     - fast and hot at the lowest supply
   * - ss_rc_low
     - ss
     - 1.8 V
     - 27 C
     - low
     - slow devices with fast passives
   * - ff_rc_high
     - ff
     - 1.8 V
     - 27 C
     - high
     - fast devices with slow passives

VREF is 1.2 V everywhere. The first corner with the passives high would be the locked slow
corner itself, so it was run with them typical only. The second was also run once with the
passives low, as fast pairs them (see below).

How it was run
--------------

A scratch configuration copies the library, cell, spice and bench sections of the project's
configuration, defines the corners above and has one row for each figure below. From the
project's root, after ``make rtl gds``::

   signoff sim CONFIG BENCH --corner NAME --samples 0 --out RUN_FOLDER

with BENCH one of ``startup``, ``dac``, ``speed`` and ``comparator``. Every run is seed 1
with no mismatch, on one thread. The comparator was run last. The 50 ps rows come from plain
``ngspice -b`` on the speed deck that ``signoff sim`` wrote, with its ``.spiceinit`` and only
the maximum step of the ``tran`` line changed (and the print step from 50 to 20 ps), followed
by the bench's own post-processing.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - startup, delay_ns
     - 10 ns
     - 2.921
     - 2.624
     - 2.231
     - 3.086
   * - dac, step_error_lsb (extracted array)
     - 0.5 LSB
     - 0.2363
     - 0.0573
     - 0.0687
     - 0.0397
   * - speed, conv_ns (extracted array)
     - 100 ns
     - 77.37
     - 57.17
     - 55.97
     - 57.01
   * - speed, conv_ns at a 50 ps step
     - 100 ns
     - 71.99
     - 56.07
     - 54.95
     - 54.93
   * - speed, dout_mismatch
     - 0
     - 0
     - 0
     - 0
     - 0
   * - speed, residue_mv at the deck's 1 ns step
     - 0.5 mV
     - 0.474
     - 0.440
     - **0.607**
     - **0.584**
   * - speed, residue_mv at a 50 ps step
     - 0.5 mV
     - 0.092
     - **0.745**
     - 0.075
     - 0.043
   * - comparator, offset_mv (no mismatch)
     - 3 mV (sigma of 30 seeds)
     - -0.039
     - -0.039
     - -0.039
     - -0.039
   * - comparator, decision_ns
     - none
     - 3.45
     - 2.59
     - 2.34
     - 1.92

The startup bench keeps a wide margin at every crossed corner, and the slowest conversion
(77.4 ns at ss_cold_low) is still 23 ns inside its limit. In these runs the 1 ns step of the
deck lengthened the conversion time by up to 5.4 ns, so that figure errs on the safe side,
and the codes of the two steps agree within one. The DAC step error is highest at
ss_cold_low, where the MSB takes 2.15 ns of its 4 ns window to settle to 0.1 LSB (1.14 ns at
tt). The decision
time has no row of its own because the conversion time covers it, and at tt the same
comparator bench gives 2.09 ns. With no mismatch the offset is zero within the resolution of
the bench's search at every corner.

What failed
-----------

Only the plate residue misses, for two different reasons.

At 1.8 V and 27 C (ss_rc_low and ff_rc_high) the plates stay within 20 uV of VSS until the
reset opens. The miss is the charge that the reset switches and their dummies leave as the
simulator resolves it with a 1 ns maximum step, and it changes from one conversion to the
next. With a 50 ps step the same decks stay below 0.08 mV, so no block fails there. The
residue rows of every whole-converter bench carry this error of up to 0.9 mV.

At ff, 125 C and 1.62 V the charging switches leak about 48 nA into each plate, so both
plates climb by about 20 uV/ns while the converter waits for its next sample. At a 1 ns
step the injection error hides part of this (0.44 mV in the table, 0.93 and 0.52 mV in
earlier passes with other comparator and array revisions), but the 50 ps run reads 0.75 mV.
With the resistors and capacitors low as well the bench read 1.38 mV at a 1 ns step (an
earlier comparator revision). The leak falls to 1.3 nA at 1.98 V, which is why the locked
fast corner does not show it. The plates move together within 1 uV, so the drift shifts
only the common mode. A start level of 0.75 mV on both plates scales the charged difference
by 0.06%, far below one code at 10 MS/s, but the drift grows with the idle time at lower
sample rates.

Revisions
---------

The tree changed while these runs were made, so the table above is from the last pass, in
which every bench ran on the files below (md5 sums). The startup bench ran earlier on the
same delay-cell netlist.

.. list-table::
   :header-rows: 1

   * - File
     - md5
   * - spice/tdc.spice
     - 4b5f68306f40b812eefebd192fc93499
   * - spice/tdc_pfd.spice
     - 388e6510391b712e130223fd8143567b
   * - spice/tdc_rcsw.spice
     - 720c876e30f9f7b371a7299816ad00d3
   * - spice/tdc_carray.spice
     - 818d78bf6c950105b156b75c3c0c7bc9
   * - spice/tdc_dacdrv.spice
     - 2f9a6fd0400c3591dee5e120443d3fb3
   * - spice/tdc_comp.spice
     - fd43e4bd0c248c88c2f6ca9c6d804b70
   * - spice/tdc_dcell.spice
     - 34e4cfd6bbbf10af9faa7c571c1ec613
   * - build/rtl/tdc_ctrl.spice
     - 56ea0137aba5524656a6286ff5b0dac5
   * - build/layout/tdc_carray.gds (with its substrate tap)
     - eeed21ac53fd2f375809999b71571d5e
   * - benches/dac.spice
     - 5d493210126ddd879db932975469b565
   * - benches/speed.spice
     - adfdd005574ce7b2dae3cd2153007101
   * - benches/comparator.spice
     - 08cd671422e9b2d68db2dfd6602e62ac
   * - benches/startup.spice
     - 7b4617dba0242fb90f1e0c7b672599cd

Since these runs, the comparator's pair went to L = 1 um with a 6 um tail, the time-out and
end chains became single delay cells of three and two periods, the PFD's supply filter went
from 700 to 260 ohm and the whole-converter decks went to a 100 ps maximum step. None of the
four benches was run again at these corners after those changes.

Rerun on commit b6b4201
-----------------------

The PFD's supply filter, the comparator pair's well and the controller changed after the
runs above, so the speed, comparator and frontend benches were run again at the crossed
corners on the same scratch configuration, with one more corner for the frontend bench
(ss_cold_low_rc_low: ss, 1.62 V, -40 C, resistors and capacitors low). The whole-converter
decks now run at a 100 ps maximum step. Schematic with the extracted array, seed 1, no
mismatch, ``signoff sim`` on a clean clone of commit 6b20ead (same circuits as b6b4201).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold_low
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - ff_hot_low_rc_low
   * - speed, conv_ns
     - 74.13
     - 56.52
     - 55.01
     - 56.57
     - 52.29
   * - speed, dout_mismatch
     - 0
     - 0
     - 0
     - 0
     - 0
   * - speed, residue_mv
     - 0.118
     - **0.721**
     - 0.224
     - 0.117
     - **1.018**
   * - comparator, decision_ns
     - 3.30
     - 2.46
     - 2.24
     - 1.83
     - 2.44
   * - frontend, fine M / map error (LSB)
     - 256.6 / 0.63
     -
     - 259.9 / 0.60
     - 284.6 / 0.44
     -
   * - frontend, codes at +-full scale, fine / coarse
     - 94.9 / 98.2
     -
     - 119.8 / 126.4
     - 79.4 / 75.2
     -

At ss_cold_low_rc_low the frontend bench reads a fine M of 244.0 against the constant 272,
an error after the map of 1.31 LSB before quantization, and 128.1 codes at +-4 ns in the
coarse range, so +-4 ns reads as over-range there (the bench's +-3.8 ns points still fit).

The two failures of the first pass remain. The switch leakage at ff, 125 C and 1.62 V lifts
the plates by 0.72 mV (1.02 mV with the passives low) while the converter waits, and at ss,
-40 C with the passives low the fine M falls 10% below the map constant. Both stand on the
pending list. The residue misses at 1.8 V and 27 C of the first pass are gone at the 100 ps
step, as that pass expected.

Supply and temperature at each corner's process
-----------------------------------------------

The tables above never crossed the supply and temperature of one process corner with its
own passives, so none of them ran ff with R and C low at -40 C. The ends bench does, in CI:
the ``range_ends`` row runs it at -40 and 125 C and at 1.62 and 1.98 V at tt, slow and fast.
It found that at ff and -40 C the range ends hold more than the 127 DAC steps that convert,
and the same bench run outside CI found the coarse range's ends over-range with fast
transistors up to 60 C (the datasheet's range ends, the failure note on over-range inside
the range with fast transistors).
