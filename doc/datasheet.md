# TexDeadTimeTDC datasheet (first cut)

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads, the controller as synthesised sky130_fd_sc_hd cells), in the clean-clone sign-off run
of commit 0c2db82. Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, R and C high), fast
(ff, 1.98 V, 125 C, R and C low), VREF 1.20 V. Nothing is extracted and the model is not
built yet.

## Key parameters

| Parameter | Condition | slow | tt | fast | Unit |
|---|---|---|---|---|---|
| Codes used for +-0.95 ns | fine range | 77 to 179 | 47 to 209 | 22 to 233 | |
| Codes used for +-3.8 ns | coarse range | 62 to 193 | 37 to 218 | 10 to 245 | |
| Worst error after map and endpoint fit | fine, 16 delays | 5.711 | 2.094 | 0.963 | LSB (7.8125 ps) |
| Worst error after map and endpoint fit | coarse, 16 delays | 5.746 | 1.246 | 0.813 | LSB (31.25 ps) |
| Conversion time, later edge to ARM | speed bench | 67.06 | 47.04 | 42.89 | ns |
| Code spread, 0.5 ns with 50 mV pp ripple | fine | 3 | | 0 | LSB |
| Power from VDD and VREF at 10 MS/s | fine bench | | 240.0 | | uW |
| Delay-cell delay after a VDD ramp | startup bench | 3.241 | 2.61 | 2.679 | ns |
| DAC worst code-step error | 20 seeds at tt | | 0.152 | | LSB |
| Comparator offset sigma | 30 seeds at tt | | 3.013 | | mV |
| Comparator input noise, .noise estimate | integration phase | | 232 | | uV rms |

## Transfer curves

![fine range](fine_transfer.png)

![coarse range](coarse_transfer.png)

The map constant of each range is 267 (fine) and 289 (coarse); the map constant note tells
how they were chosen. The time constant at slow is about 1.7 times the typical one, so the
slow corner uses far fewer codes than the others and its linearity is set by quantization.
