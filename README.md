# TexDeadTimeTDC

TexDeadTimeTDC is an 8-bit time-to-digital converter for the digital controller of a buck
converter, in SKY130 at 1.8 V. It measures the signed delay between the PWM command (START)
and the switch-node edge (STOP) at 10 MS/s, in a ±1 ns range (7.8 ps LSB) for dead time and
shoot-through or a ±4 ns range (31.25 ps LSB) for driver delay.

No delay line sets the resolution. The PFD connects each top plate of a capacitor DAC to the
reference through a res_high_po resistor, the leading side first, so the delay becomes a
voltage difference. An asynchronous SAR then converts that difference with steps divided from
the same reference, so the result is ratiometric and spread in R or C only changes the gain.
A fixed inverse-exponential map, applied downstream, removes the bend of the charging curve.

This is a first cut: every block is a transistor circuit and the controller is synthesised to
the PDK's standard cells, but nothing is drawn yet and the model is not written.

## Block diagram

```
            VDDF (filtered)              VREF
 START ──┐     │                          │
         ├─ tdc_pfd ──UP/DN──▶ tdc_rcsw ──TOPP/TOPN──▶ tdc_carray ◀──BP/BN── tdc_dacdrv
 STOP  ──┘   │PH  │SAMPLED      ▲ RANGE_Q   │    RSTTOP ▲                       ▲ DP/DN
             ▼    ▼             │           ▼           │                       │
      tdc_dcell x3 ──TIMEOUT──▶ tdc_ctrl ◀──OUTP,VALID── tdc_comp ◀──CLKC───────┤
      (time-out)                │  ▲  ▲                                         │
                                │  │  └── DLY ── tdc_dcell ◀── VALID            │
                                │  └───── ENDD ─ tdc_dcell ◀── ENDIN            │
                                └───────────────────────────────────────────────┘
```

## Results

Figures of the whole converter are from the schematic (transistors, estimated wire loads),
with the controller simulated as its synthesised sky130_fd_sc_hd cells. Nothing here is from
an extracted layout or from the model, because neither exists yet. The runs are named in the
last column.

RESULTS_TABLE

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 | every bench |
| Yosys with read_slang | synthesis of `rtl/tdc_ctrl.sv` to sky130_fd_sc_hd |
| SKY130 PDK at `$PDK_ROOT` | device models and the standard cells' SPICE |
| Python 3 with numpy and pytest | post-processing, generators and tests (`requirements.txt`) |

## Commands

| Command | What it does |
|---|---|
| `make typ` | builds the controller netlist, then runs the whole converter at tt with 16 delays per range and prints each code against the ideal |
| `make test` | builds, checks the generated files and runs the Python tests (`pytest`) |
| `make size` | gm/ID and delay tables for nfet_01v8 and pfet_01v8, then every device size in `spice/` |
| `make sim BENCH=dac CORNER=slow` | one bench at one corner |
| `make signoff` | `signoff run signoff/tdc.toml`, every row at every corner |
| `make layout`, `make model`, `make dnl` | not built yet, see `signoff/pending` |

CI (`.ci/run`) installs the Python packages, builds from source, runs `make test` and then
`signoff run` on every configuration in `signoff/`. Rows that are not met yet stand in
`signoff/pending` with their reasons, and CI prints that list.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V, 1.62 to 1.98 V |
| VREF | analog in | 1.20 V reference, RC target and DAC upper level |
| START | in | PWM command, rising edge |
| STOP | in | switch-node edge at VDD level, rising edge |
| RANGE | in | 0 for ±1 ns, 1 for ±4 ns, registered in the reset phase and used from the next sample |
| RST_N | in | asynchronous reset, low active |
| DOUT7..DOUT0 | out | offset-binary code, DOUT7 high when STOP is later |
| OVR | out | code 0 or 255, or a lone edge timed out |
| RNG | out | range in which DOUT was taken |
| DONE | out | rises when DOUT, OVR and RNG are new, and falls when the next sample starts |

## Testbenches

| Bench | What it shows | Figures |
|---|---|---|
| `fine`, `coarse` | 16 delays over ±0.95 of full scale at 10 MS/s, whole converter | error_lsb, bad_codes, power_uw |
| `speed` | later input edge to ARM, for near-zero and large delays | conv_ns |
| `ripple` | 0.5 ns fixed, 50 mV pp 23 MHz square on VDD, first ripple edge on the first START | spread_lsb |
| `edges` | ringing STOP, lone START, lone STOP, ±30 ns, RST_N in a sample | bad_codes |
| `dac` | array and drivers, each bit's step on both sides | step_error_lsb |
| `comparator` | offset from a slow ramp, decision time, .noise estimate of the integration phase | offset_mv |
| `startup` | delay cell after VDD ramps from 0 V, fast and slow ramp | delay_ns |

The whole-converter decks are written by `tools/gen_benches.py` from `tdc/stimulus.py`, and
`tdc/conversions.py` reads their traces. The capacitor array is written by
`tools/gen_carray.py`. Both generated outputs are committed, and `make test` checks that they
are current.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/map_constant.rst`: how the map constant of each range was chosen.
- `doc/failures/`: one note for each design failure met so far, with its cause and fix.
