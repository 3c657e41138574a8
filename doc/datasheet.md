# TexDeadTimeTDC datasheet

TexDeadTimeTDC converts the signed delay between the PWM command (START) and the switch-node
edge (STOP) into an 8-bit offset-binary code at 10 MS/s. The delay charges the two top plates
of a capacitor DAC through res_high_po resistors toward VREF, and an asynchronous SAR converts
their difference with steps divided from the same VREF. A fixed inverse-exponential map,
applied downstream, removes the bend of the charging curve, so the converter needs no time
reference: spread in R or C only changes its gain. RANGE selects ±1 ns (7.8125 ps LSB) or
±4 ns (31.25 ps LSB).

**Not the whole range with fast transistors at 60 C and below.** With fast transistors the
converter reads 255 or 0 with OVR inside its ranges. At -40 C it does so in the coarse range
beyond ±3.77 ns at 1.98 V and beyond ±3.83 ns at 1.62 V, and in the fine range beyond ±0.95
ns at 1.98 V. At 27 C the coarse range still reads as over-range beyond ±3.90 ns at 1.98 V,
±3.92 ns at 1.8 V and ±3.96 ns at 1.62 V, and the fine range beyond ±0.98 ns at 1.98 V. At 60
C the coarse range does beyond ±3.97 ns at 1.98 V, and at +4.00 ns itself at 1.8 V. With fast
transistors at 90 C (run at 1.98 V only) and at 125 C, and with typical and slow transistors
at the ends of supply (1.62 and 1.98 V) and temperature (-40 and 125 C), both ranges convert
whole (Range ends, below).

## Operation

The earlier edge connects its plate to VREF and the later edge the other one, and the PFD
opens both about t_rst later. The SAR then takes eight decisions spaced by a delay cell,
loads DOUT, OVR and RNG, resets the top plates for two delay-cell periods, and then raises
DONE and ARM together. The next sample may come once ARM is high, which is at most 74 ns
after the later edge (slow corner), so 10 MS/s leaves a quarter of the period spare. RANGE
is registered at the end of each conversion and applies from the next sample.

RANGE has no clock of its own. It is taken by the internal edge that ends the conversion
(ENDD), the same edge that raises DONE and ARM, so it must settle before DONE can tell the
system that the conversion is over. At the controller's pins RANGE must be steady 0.68 ns
before ENDD at slow and 0.13 ns at fast, and until ENDD has arrived. DONE follows ENDD by
2.63 ns at slow and 0.89 ns at fast at the earliest, so RANGE must settle at least 3.3 ns
before DONE rises at slow (1.0 ns at fast). A change inside that window may apply to the
next sample or the one after it, and a later change applies to the one after it. We
therefore change RANGE right after a rising DONE, count the new range from the second sample
on, and read RNG for the range of each result. These figures are OpenSTA on the routed block
of `make flow` on commit 8db7008, read by `make range-timing` with a 5% derate (ss at 1.60 V and -40 C, ff at
1.95 V and 100 C), RANGE as an input against ENDD at the controller's pin. The routed block
has an input buffer on RANGE that the synthesised cells in the decks do not have, so the
decks need less. While RST_N is low the register follows RANGE, and the release loads it
again before ARM rises.

A lone edge is closed by a time-out three delay-cell periods after it (at least 6 ns), and
reads 255 (lone START) or 0 (lone STOP) with OVR. A second edge that arrives just before
the time-out is converted as a normal sample, which lies beyond full scale and reads 0 or
255 with OVR by its own sign. A short window remains between the PFD's reset and its
SAMPLED output, not measured here, in which that result can come out with the wrong sign.

RST_N low forces ARM low, holds the top plates in reset, returns the bottom plates to VSS
and ties the comparator pair's n-well to VDD, which otherwise follows VDD only through its
ripple filter (about 100 kohm and 5.7 pF). Its release runs the end of a conversion, so the
converter is armed about three delay-cell periods later (about 8 ns at tt and 10 ns at
slow).

## Power-up

VDD may rise from 0 V to its level in 10 ns to 1 us, and VREF must not rise ahead of it.
RST_N must be held low from the start of the ramp until 0.2 us after VDD has reached its
level. The PFD and its switch drivers run from a local supply filtered by 260 ohm and 120 pF
(about 31 ns), and the comparator's well is tied to VDD while RST_N is low, so both have
settled by then.

The powerup bench ramps VDD and VREF from 0 V through the bench's package (0.5 ohm, 1 nH and
100 pF on the die) in 10 ns and, after a power-down, in 1 us, releases RST_N 0.2 us after
each ramp and converts 0.5 ns twice. Every one of those conversions reads the code of the
same delay once settled, at every corner (schematic with the extracted array, clean-clone run
of commit a5378c0):

| Corner | Settled code | Codes after the 10 ns ramp | Codes after the 1 us ramp | Comparator well, worst forward bias | Any junction, worst forward bias |
|---|---|---|---|---|---|
| tt | 182 | 182, 182 | 182, 182 | 183 mV | 623 mV |
| slow | 170 | 170, 170 | 170, 170 | 224 mV | 658 mV |
| fast | 198 | 198, 198 | 198, 198 | 161 mV | 661 mV |

The held differences of those conversions agree within 0.05 code at each corner. The
project's 0.3 V limit on every junction is not met yet, because of junctions outside the
comparator well (Limits not met, below).

## Range ends

The ends bench runs the front end alone (PFD, switches and resistors, the extracted array,
the DAC drivers and the comparator as load) at one full scale early and late and at half
of it, in both ranges, at -40 and 125 C and at 1.62 and 1.98 V with each corner's process
and passives, and reads the plate difference held there in DAC steps of the plate
difference. A difference of h steps reads code floor(128 + h), so above 127 steps the SAR
reads 255 or 0 with OVR. Where the curve through the two samples of a side passes 127 steps,
the table gives the delay from which it does. Schematic with the extracted array, the
clean-clone run of commit 441bbfe for -40 and 125 C, where the row runs; the rows at 27, 60
and 90 C are the same bench run outside CI on commit 50ff5e0 (`signoff sim signoff/tdc.toml
ends --corner fast --at temp=T --at vdd=V --samples 0`, same circuits). The larger side of
each range.

| Process, R and C | Temperature | VDD | Fine, steps at ±1 ns | Fine codes | Coarse, steps at ±4 ns | Coarse codes | Over-range from |
|---|---|---|---|---|---|---|---|
| ff, low | -40 C | 1.98 V | 131.62 | 0, 255 | 132.76 | 0, 255 | ±0.95 ns fine, ±3.77 ns coarse |
| ff, low | -40 C | 1.62 V | 123.42 | 4, 251 | 131.17 | 0, 255 | ±3.83 ns coarse |
| ff, low | 27 C | 1.98 V | 128.51 | 0, 255 | 129.51 | 0, 255 | ±0.98 ns fine, ±3.90 ns coarse |
| ff, low | 27 C | 1.8 V | 125.64 | 2, 253 | 128.93 | 0, 255 | ±3.92 ns coarse |
| ff, low | 27 C | 1.62 V | 121.14 | 7, 249 | 128.05 | 0, 255 | ±3.96 ns coarse |
| ff, low | 60 C | 1.98 V | 126.58 | 1, 254 | 127.67 | 0, 255 | ±3.97 ns coarse |
| ff, low | 60 C | 1.8 V | 123.81 | 4, 251 | 127.09 | 1, 255 | +4.00 ns coarse |
| ff, low | 60 C | 1.62 V | 119.54 | 8, 247 | 126.26 | 1, 254 | none |
| ff, low | 90 C | 1.98 V | 124.75 | 3, 252 | 125.79 | 2, 253 | none |
| ff, low | 125 C | 1.98 V | 122.38 | 5, 250 | 123.48 | 4, 251 | none |
| ff, low | 125 C | 1.62 V | 116.04 | 12, 244 | 122.21 | 5, 250 | none |
| tt, typical | -40 C | 1.98 V | 103.96 | 24, 231 | 100.68 | 27, 228 | none |
| ss, high | -40 C | 1.98 V | 81.62 | 46, 209 | 77.17 | 50, 205 | none |
| ss, high | -40 C | 1.62 V | 77.36 | 50, 205 | 76.36 | 51, 204 | none |
| ss, high | 125 C | 1.62 V | 72.22 | 55, 200 | 70.63 | 57, 198 | none |

The worst crossing is ff, -40 C and 1.98 V, where both ranges end in 0 and 255. The gain
there is 1.70 (fine) and 1.74 (coarse) times that of the slow corner, and the slow corner's
rows leave no room for a lower gain, so this is not mended (the failure note on over-range
with fast transistors, and the attempts note). The gain falls as the temperature rises, and
with fast transistors the coarse range reads its ends as over-range up to 60 C. A system
that must measure delays beyond these limits with fast transistors at 60 C and below reads
them as over-range, with the sign that OVR's code gives.

## Reference input

VREF is 1.20 V at every corner. It feeds the DAC drivers, which carry 10.9 pF of MIM on it,
and the four charging switches, which draw up to about 1.5 pC from it within the first
nanosecond of a sample at slow. The source's impedance therefore shapes the charging curve
and moves M. The figures of this datasheet hold for VREF from 10 ohm and 1 nH, the benches'
source, the only one with which the whole converter was run. Drive VREF from 5 to 15 ohm
with 0.5 to 1.5 nH and no added capacitance on the pin. At the limits of that window the
frontend bench keeps the fine range's error before quantization within 0.43 to 0.61 LSB at
every corner, against 0.55 to 0.59 LSB at 10 ohm and 1 nH (`signoff sim signoff/tdc.toml
frontend --corner C --samples 0 --at ref_ohm=R --at ref_nh=L` on the sources of commit
ac5b443, schematic with the extracted array). Fine range, map constant 272:

| Corner | Source | M | Step at zero (codes a side) | Error before quantization (LSB) | Pass fraction |
|---|---|---|---|---|---|
| slow | 5 ohm, 0.5 nH | 265.7 | 0.17 | 0.463 | 0.42 |
| slow | 10 ohm, 1 nH | 265.6 | 0.27 | 0.549 | 0.59 |
| slow | 15 ohm, 1.5 nH | 258.7 | 0.34 | 0.613 | 0.64 |
| tt | 5 ohm, 0.5 nH | 276.2 | 0.04 | 0.462 | 0.67 |
| tt | 10 ohm, 1 nH | 279.5 | 0.17 | 0.587 | 0.86 |
| tt | 15 ohm, 1.5 nH | 276.7 | 0.31 | 0.490 | 0.73 |
| fast | 5 ohm, 0.5 nH | 273.4 | -0.23 | 0.428 | 1.00 |
| fast | 10 ohm, 1 nH | 278.6 | -0.01 | 0.549 | 1.00 |
| fast | 15 ohm, 1.5 nH | 277.2 | 0.22 | 0.594 | 1.00 |

The pass fraction is the share of 64 grid phases at which the 16 delays stay within 1.5 LSB.
It turns on shifts of a tenth of a code, the size of the front-end deck's own step error at
its 20 ps maximum step, so it is a coarse guide here: the whole converter's held differences
at tt and 10 ohm pass at every phase. Outside the window the curve moves further: an ideal
source (0.01 ohm, 1 pH) takes M at slow to 251.2 and its error before quantization to
0.80 LSB, and 20 ohm with 2 nH to 250.0 and 0.70 LSB (the failure note on the reference
impedance). The coarse range's error before quantization stays under 0.2 LSB. A local
reservoir for the switches that took the source out of M was tried and not kept (the
attempts note, margin section).

## Key parameters

Every figure comes from the clean-clone run of `.ci/run` on commit a5378c0 (all benches at
the three corners, the whole-converter decks with their sampling windows resolved under
20 ps). Schematic means transistors with junction areas and estimated wire loads, the
controller as its synthesised sky130_fd_sc_hd cells with junction areas, and the capacitor
array extracted from its drawn layout. Model means the Python model on parameters from that
run's own block runs at the same corner. Min and max are over the corners tt (1.8 V, 27 C),
slow (ss, 1.62 V, -40 C, R and C high) and fast (ff, 1.98 V, 125 C, R and C low), with VREF
at 1.20 V from 10 ohm and 1 nH, and typ is tt.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Codes from mid-scale at +0.95 ns | fine | 74.5 (slow) | 94.5 | 117.5 (fast) | codes | fine bench, schematic |
| Codes from mid-scale at +3.8 ns | coarse | 72.5 (slow) | 93.5 | 118.5 (fast) | codes | coarse bench, schematic |
| Worst error after map and endpoint fit | fine, 16 delays | 0.797 (tt) | 0.797 | 1.083 (slow) | LSB | fine bench, schematic |
| Worst error after map and endpoint fit | coarse, 16 delays | 0.710 (tt) | 0.710 | 1.264 (slow) | LSB | coarse bench, schematic |
| Worst error, 5 mismatch seeds | fine, 16 delays, tt | 0.797 | | 1.422 | LSB | fine bench, schematic |
| Worst error over a dense sweep | worse range | 1.203 (fast) | 1.866 | 2.097 (slow) | LSB | model bench, model |
| SNDR, 1.8 ns peak-to-peak sinusoid | fine | 44.28 (slow) | 45.74 | 46.83 (fast) | dB | model bench, model |
| SNDR of an ideal quantizer at the same gain | fine | 44.52 (slow) | 46.29 | 47.61 (fast) | dB | model bench, model |
| DNL, long ramp | fine | 0.074 (tt) | 0.074 | 0.091 (slow) | LSB | model bench, model |
| INL, long ramp | fine | 0.358 (slow) | 0.489 | 0.572 (fast) | LSB | model bench, model |
| Model against transistors | 16 fine delays, tt | | 1 | | codes | agree bench, model and schematic |
| Held difference, model against transistors | 16 fine delays, tt | | 0.196 | | codes | agree bench, model and schematic |
| Conversion time, later edge to ARM | | 50.48 (fast) | 53.94 | 73.98 (slow) | ns | speed bench, schematic |
| Code spread, 0.5 ns with 50 mV pp ripple | fine, 16 conversions | 1 (slow) | | 1 (fast) | LSB | ripple bench, schematic |
| Power from VDD and VREF | 10 MS/s, fine | | 268.8 | | uW | fine bench, schematic |
| Plate residue 1 ns before a sample | fine | 0.164 (tt) | 0.164 | 0.412 (fast) | mV | fine bench, schematic |
| Plate residue 1 ns before a sample | coarse | 0.172 (tt) | 0.172 | 0.349 (fast) | mV | coarse bench, schematic |
| Plate residue with the supply ripple | fine | 0.258 (slow) | | 0.372 (fast) | mV | ripple bench, schematic |
| Time constant tau | fine | 1.731 (fast) | 2.287 | 2.907 (slow) | ns | frontend bench, schematic |
| Time constant tau | coarse | 8.151 (fast) | 10.755 | 14.154 (slow) | ns | frontend bench, schematic |
| Map constant M measured | fine (map uses 272) | 265.4 (slow) | 279.5 | 279.5 (tt) | | frontend bench, schematic |
| Map constant M measured | coarse (map uses 313) | 310.0 (slow) | 314.5 | 318.2 (fast) | | frontend bench, schematic |
| Error after map and endpoint fit, before quantization | fine, 16 delays | 0.549 (slow) | 0.586 | 0.586 (tt) | LSB | frontend bench, schematic |
| DAC worst code-step error | 20 seeds, tt | 0.055 | | 0.096 | LSB | dac bench, extracted array |
| DAC step in a conversion against its units | fine and coarse, worst bit | 0.053 (coarse, slow) | 0.066 | 0.069 (fine, fast) | codes | fine and coarse benches, schematic |
| Comparator offset, sigma | 30 seeds, tt | | 1.42 | | mV | comparator bench, schematic |
| Comparator input noise, .noise estimate | integration phase | 102.9 (slow) | 129.7 | 160.4 (fast) | uV rms | comparator deck of the model bench, schematic |
| Delay-cell delay after a VDD ramp | worse of two ramps | 2.614 (tt) | 2.614 | 3.255 (slow) | ns | startup bench, schematic |

The fine row at slow is met without margin: on the run's own held differences 39% of the code
grid's phases pass, and with every code taken at a 10 ps maximum step it reads 1.504 LSB,
just over the limit (the simulation cost note, schematic). The converter's own errors cost 0.25 to 0.79 dB of
SNDR against an ideal quantizer at each corner's gain; the rest follows the untrimmed gain.

The comparator noise is a .noise estimate of the integration phase, because ngspice devices
are silent in transient, and the model's SNDR uses it as one. The dense-sweep error counts
the quantization of every point, and a fine code at the ends of the range is 1.4 to 1.6 LSB
wide, so it exceeds the project's 1.5 LSB at tt and slow while the code centres err by at
most 0.60 LSB (`doc/model.rst`).

## Transfer and error after the map

![fine range](fine_transfer.png)

![coarse range](coarse_transfer.png)

The map constants are 272 (fine) and 313 (coarse), midway between the typical and slow values
of M; the map constant note tells how they were chosen. The plots come from the clean-clone
run of commit fc69fd5. At slow the fine range uses about ±74 codes for ±0.95 ns, each about
1.6 LSB wide at the ends.

## Model curves

![DNL and INL](model_dnl.png)

![SNDR against amplitude](model_sndr.png)

DNL and INL come from `make dnl` at tt (a ramp of 1/64 LSB steps over ±0.95 ns, the
fixed seed), and the SNDR curves from `tools/plot_sndr.py` with the model bench's
parameters of the clean-clone run of commit fc69fd5 at each corner. Both are model figures.

## Controller

The logic bench and violations come from the same clean-clone run of commit fc69fd5, and the
slacks from `make flow` on commit 8db7008, with the eighth code latch timed from its own
closing edge (`doc/flow.rst`). The cell count and the routed area come from the run of
commit 2ddd225, before commit 28bcb31 changed the time-out logic, and were not read again.

| Parameter | Value | Source |
|---|---|---|
| Cells after synthesis | 95 sky130_fd_sc_hd cells | Yosys, `make rtl` |
| Failures of the logic bench | 0 of about 133,000 checks a pass, RTL and synthesised cells | logic bench |
| Routed area | 2,111 um2 at 57% utilisation | stock OpenROAD flow |
| Routed DRC and antenna violations | 0 | stock OpenROAD flow |
| Worst setup slack, 5% derate | 0.232 ns (ss, 1.60 V, -40 C) | stock OpenROAD flow, OpenSTA on the routed block |
| Worst hold slack, 5% derate | 0.254 ns (ff, 1.95 V, 100 C) | stock OpenROAD flow, OpenSTA on the routed block |

The flow's constraints and the traps met on the way are in `doc/flow.rst`. The routed block
is not part of the converter's layout.

## Area

The table comes from `make area` on commit a5378c0. The capacitor array is drawn, so its
area is the outline of its GDS. Every other block is the sum of its devices (gate area of
each MOSFET, body of each resistor and capacitor, the controller's cells at their Liberty
area) with the same again allowed for wiring, because those blocks are not laid out yet.

| Block | Instances | Devices (um2) | Area (um2) | Source |
|---|---|---|---|---|
| tdc_pfd, with its 120 pF supply filter | 1 | 57,746 | 115,491 | devices and wiring |
| tdc_rcsw | 1 | 2,521 | 5,042 | devices and wiring |
| tdc_carray | 1 | 2,600 | 49,629 | drawn |
| tdc_dacdrv, with 10.9 pF on VREF | 1 | 5,711 | 11,423 | devices and wiring |
| tdc_comp | 1 | 3,139 | 6,277 | devices and wiring |
| tdc_dcell | 4 | 52 | 105 | devices and wiring |
| tdc_dbias | 1 | 151 | 302 | devices and wiring |
| tdc_ctrl | 1 | 1,150 | 2,300 | devices and wiring |
| controller buffers | 22 | 96 | 193 | devices and wiring |
| total | | 73,167 | 190,763 | |

The PFD's supply filter (64 MIM squares of 30 um) is 57,600 um2 of it, more than the drawn
array. Two cuts that replaced it with 13 and 37 pF of MOS capacitance moved the fine M by
more than the 0.1 code allowed (the failure note on the shared PFD rail), so it stays for now.

## Layout

![capacitor array](carray_layout.png)

The capacitor array holds 650 cap_mim_m3_1 units of 2 x 2 um, common-centroid with a dummy
ring and a substrate tap ring, in 49,629 um2 (extracted area from the clean-clone run of
commit b6b4201, and 49,629 um2 again in the clean-clone run of commit fc69fd5). It passes DRC,
LVS and extraction in that run.

## Limits not met

The range ends with fast transistors at 60 C and below (above), the model's dense sweep
(above 1.5 LSB at tt and slow) and CI's CPU time stand on the pending list
(`signoff/pending`), each with its reason, beside the open items: the fine row at slow,
met without margin; the front-end deck's step; the PFD filter's area; and two crossed
corners. Power at tt is 268.8 uW, 10.4% under its 300 uW row where 15% is aimed for. The
powerup bench's junction row is missed as well: junctions outside the comparator well
reach 623, 658 and 661 mV of forward bias at tt, slow and fast against the project's 0.3 V, at the
charging-switch gate drivers while VDDF lags a 10 ns ramp, and 0.5 to 0.66 V at some controller
and PFD nodes during conversions (the failure note on junctions around power-up).
