# TexDeadTimeTDC datasheet

TexDeadTimeTDC converts the signed delay between the PWM command (START) and the switch-node
edge (STOP) into an 8-bit offset-binary code at 10 MS/s. The delay charges the two top plates
of a capacitor DAC through res_high_po resistors toward VREF, and an asynchronous SAR converts
their difference with steps divided from the same VREF. A fixed inverse-exponential map,
applied downstream, removes the bend of the charging curve, so the converter needs no time
reference: spread in R or C only changes its gain.

Figures below come from the clean-clone sign-off run named under each table. The converter
is simulated as transistors (schematic, with junction areas and estimated wire loads
between blocks), the controller as its synthesised sky130_fd_sc_hd cells with junction areas,
and the capacitor array as extracted from its drawn layout. Nothing here comes from the
model, whose figures are in the model note. Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, R and C
high), fast (ff, 1.98 V, 125 C, R and C low), VREF 1.20 V.

## Key parameters

From the clean-clone sign-off run of commit b6b4201, unless a line names another run.

| Parameter | Condition | slow | tt | fast | Unit |
|---|---|---|---|---|---|
| Codes used for +-0.95 ns | fine range | 54 to 201 | 32 to 222 | 10 to 245 | |
| Codes used for +-3.8 ns | coarse range | 55 to 200 | 34 to 221 | 9 to 246 | |
| Worst error after map and endpoint fit | fine, 16 delays | 2.167 | 1.815 | 1.012 | LSB (7.8125 ps) |
| Worst error after map and endpoint fit | coarse, 16 delays | 1.264 | 0.710 | 0.835 | LSB (31.25 ps) |
| Worst error, 5 mismatch seeds | fine, 16 delays | | 0.702 to 1.422 | | LSB |
| Conversion time, later edge to ARM | speed bench, extracted array | 75.17 | 54.74 | 51.57 | ns |
| Code spread, 0.5 ns with 50 mV pp ripple | fine, 16 conversions | 2 | | 0 | LSB |
| Power from VDD and VREF at 10 MS/s | fine bench | | 296.2 | | uW |
| Plate residue 1 ns before a sample | fine / coarse | 0.196 / 0.225 | 0.184 / 0.168 | 0.291 / 0.374 | mV |
| Plate residue with the supply ripple | ripple bench | 0.257 | | 0.404 | mV |
| Delay-cell delay after a VDD ramp | startup bench | 3.238 | 2.61 | 2.68 | ns |
| DAC worst code-step error | extracted array, 20 seeds at tt | | 0.042 to 0.089 | | LSB |
| Comparator offset sigma | 30 seeds at tt | | 1.82 | | mV |
| Comparator input noise, .noise estimate | integration phase, seed 1 | | 130 | | uV rms |
| Time constant tau, fine / coarse | frontend bench | 2.91 / 14.15 | 2.29 / 10.76 | 1.73 / 8.15 | ns |
| Map constant M, fine / coarse | frontend bench | 264.5 / 308.9 | 278.1 / 312.9 | 277.0 / 316.4 | |

The PFD and its switch drivers run from a local supply filtered by 260 ohm and 120 pF (tau
about 31 ns), which needs about 0.2 us (six time constants) to settle after power-up, so
RST_N should be held low that long. The power-up with this filter has not been simulated;
the benches start from the operating point.

## Transfer curves

![fine range](fine_transfer.png)

![coarse range](coarse_transfer.png)

The map constants are 272 (fine) and 313 (coarse), between the typical and slow values of M
that the frontend bench measures; the map constant note tells how they were chosen. At slow
the fine range uses about +-74 codes for +-0.95 ns, and its error after the map is missed
there and at tt; the attempts note gives the analysis.

## Layout

![capacitor array](carray_layout.png)

The capacitor array holds 650 cap_mim_m3_1 units of 2 x 2 um, common-centroid with a dummy
ring and a substrate tap ring, in 49,629 um2 (extracted area from the clean-clone run).
