Charging curve shaped by the reference's source impedance
=========================================================

The charging switches drew their charge straight from the VREF pin. At slow the plates take
up to about 1.5 pC within the first nanosecond of a sample, and through the testbench's
10 ohm and 1 nH, with the 10.9 pF of the DAC drivers on the die, VREF dropped 41 to 61 mV
while they charged. How far it dropped depended on how long each side had been on, so the
drop bent the transfer, and the map constant that fits it depended on a source impedance that
the datasheet did not give. The frontend bench at slow, fine range, map constant 272:

.. list-table::
   :header-rows: 1

   * - VREF source
     - M
     - tau (ns)
     - step at zero (codes a side)
     - error after the map (LSB)
     - pass fraction
   * - 0.01 ohm, 1 pH
     - 251.2
     - 2.70
     - 0.20
     - 0.80
     - 0.38
   * - 10 ohm, 1 nH
     - 264.5
     - 2.91
     - 0.27
     - 0.55
     - 0.70
   * - 20 ohm, 2 nH
     - 250.0
     - 2.75
     - 0.36
     - 0.70
     - 0.53

The 10 ohm row is the run of commit 771c144 post-processed by ``tdc/frontend.py`` of commit
bb83897; the other two are ``signoff sim signoff/tdc.toml frontend --corner slow --samples 0
--at ref_ohm=R --at ref_nh=L`` on commit bb83897 (schematic with the extracted array). At fast
an ideal source moved M from 277.0 to 261.9, and at tt from 278.1 to 269.2. A better
reference would therefore have broken the linearity rows, and the constant 272 held only near
10 ohm and 1 nH.

Fix tried: the sources and wells of the four charging switches sat on a node of their own,
VREFC, fed from VREF through 22 ohm (eight 5.73 x 2 um res_high_po strips) and held up by
94 pF of thin-oxide MOS capacitance (six nfet_01v8 of W 1000 um, L 2 um, 200 fingers, gate on
VREFC), 12,000 um2 of gate. M at slow then read 244.1, 244.1 and 244.7 with an ideal source,
with 10 ohm and 1 nH and with 20 ohm and 2 nH, so the curve no longer depended on the source.
It was not kept. With it, and with the raised gain that came with it, the model's SNDR at slow
fell to 43.88 dB and two of the five mismatch seeds at tt missed the fine row (the attempts
note, margin section), where the design on the pin meets both.

What stands instead: the switches draw from the VREF pin, and the datasheet's reference
section states the source for which the figures hold, with the frontend bench run at the
limits of that window at every corner.
