PFD rail shared by both edges
=============================

To cut the PFD's 120 pF MIM filter, the switch gate drivers were first moved to VDD and the
PFD's buffers, flops and gates were left on one VDDF rail of 260 ohm and 12.8 pF of MOS
capacitance. The frontend bench at slow then read M 252.04 against 265.61, a step at zero
of 0.419 against 0.270 codes and an error after the map, before quantization, of 0.780
against 0.549 LSB (``signoff sim signoff/tdc.toml frontend --corner slow --samples 0`` on
that cut and on commit cb8ddb0, schematic with the extracted array).

The held plate differences had moved by less than 1 mV, most of it near zero delay, where
they grew by about 0.5 mV. The three-parameter fit of the charging curve reads such a change
of curvature as a large change of amplitude, so M fell by 13 codes. A trace of one sample
(+0.44 ns, the drivers already on rails of their own) showed the cause. VDDF had sagged by
9 mV when the lagging edge arrived and by 18 mV at the reset, about 0.2 pC drawn by the
buffers, flops and gates, so the lagging side's buffer and flop switched on a rail that the
leading side had pulled down.

We split the fault in the fine half of the frontend deck at slow, run in plain ngspice with
the PFD and switch netlists swapped. In that deck the unchanged design reads M 265.5 and a
step at zero of 0.273 codes with an error before quantization of 0.552 LSB.

=========================================  ======================  =====  ========  ===========
PFD rails                                  Switch drivers          M      Step      Error
                                                                          (codes)   (LSB)
=========================================  ======================  =====  ========  ===========
one, 12.8 pF                               a rail a side, 10 pF    252.7  0.424     0.745
one, 120 pF of MIM                         a rail a side, 10 pF    268.5  0.277     0.551
a rail a side and one shared, 4.3 pF each  VDD                     265.1  0.366     0.672
a rail a side and one shared, 4.3 pF each  a rail a side, 10 pF    267.4  0.363     0.644
7.1 pF a side, 2.9 pF shared               a rail a side, 10 pF    266.4  0.302     0.596
86 pF a side, 4.3 pF shared                a rail a side, 10 pF    270.7  0.259     0.515
=========================================  ======================  =====  ========  ===========

The 86 pF rails recharge over about 2 us, which a deck of one sample per transient does not
see, so that row only bounds what more capacitance can buy.

A rail shared by both edges is the fault, and a rail of its own for each side removes most
of it. What is left comes from each side's own droop: the lagging switch has only t_rst to
turn fully on, so a side that sags under its own edge loses more on the lagging side than on
the leading one.

Not fixed yet. A second cut put the PFD on three rails, each behind a 2.2 kohm strip: the
START buffer and UP flop on 7.1 pF, the STOP buffer and DN flop on 7.1 pF, and the shared
NAND, latch and reset gates on 2.9 pF, with each side's switch driver on a rail of its own
(260 ohm, 10 pF), all thin-oxide MOS capacitance, 6,140 um2 of gate and resistor strip in
place of 57,600 um2 of MIM. The frontend bench then read M 282.93, 266.55 and 280.62 at tt,
slow and fast against 279.52, 265.61 and 278.63, and a step at zero within 0.04 code of
before. M moved by more than the 0.1 code that the cover of E3 allows, and the ripple bench
at slow read a plate residue of 0.419 mV against 0.273 (row limit 0.5, fast not run), so the
cut was not kept and the 120 pF filter stays.
