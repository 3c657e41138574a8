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

Every block is a transistor circuit, the controller is synthesised to the PDK's standard
cells and simulated as those cells with junction areas, and the capacitor array is drawn and
signed off on its extraction. A Python model, fed by block runs at each corner, gives the
records that are too long for transistors. The controller has a self-checking logic bench in
Icarus and is placed and routed on its own by the kit's stock OpenROAD flow (`make flow`).

## Block diagram

```
            VDDF (filtered)              VREF
 START ──┐     │                          │
         ├─ tdc_pfd ──UP/DN──▶ tdc_rcsw ──TOPP/TOPN──▶ tdc_carray ◀──BP/BN── tdc_dacdrv
 STOP  ──┘   │PH  │SAMPLED      ▲ RANGE_Q   │    RSTTOP ▲                       ▲ DP/DN
             ▼    ▼             │           ▼           │                       │
   tdc_dcell (3) ──TIMEOUT──▶ tdc_ctrl ◀──OUTP,VALID── tdc_comp ◀──CLKC─────────┤
                                │  ▲  ▲                                         │
                                │  │  └── DLY ──── tdc_dcell ◀── VALID          │
                                │  └── ENDA, ENDD ─ tdc_dcell, tdc_dcell (2) ◀── ENDIN
                                └───────────────────────────────────────────────┘
```
Every controller output that enters an analog block passes a standard-cell buffer, and
VALID, ENDA and ENDD reach the controller through clock buffers. A number in brackets is a
delay cell of that many periods. The four delay cells share one bias block, `tdc_dbias`.
The four delay cells are current-starved stages on one beta-multiplier bias, `tdc_dbias`.

## Results

All figures come from one clean-clone run of `.ci/run` on commit 441bbfe (`signoff run -j 8`
on `signoff/tdc.toml` and `signoff/tdc_carray.toml`, 1 h 15 min 4 s on 8 cores and
541 CPU-minutes, user plus system, with an empty HOME and nothing else on the machine).
Its circuits are those of commit a5378c0, whose clean-clone run read every figure below the
same (1 h 31 min 13 s and 614 CPU-minutes then); the range_ends row is new.
Transistor figures are schematic (transistors with junction areas, the controller as its
synthesised cells with junction areas, estimated wire loads between blocks) with the
capacitor array extracted from its drawn layout. The whole-converter decks resolve every
sampling window under 20 ps. Model figures come from the Python model on that run's own block
runs at the same corner. The verdicts were SIGNOFF OPEN for the converter, because the three rows
it missed (range_ends, model_dense_sweep and powerup_junctions) stand on the pending list, and SIGNOFF PASS
for the drawn array. The mismatch seeds draw their samples in the order of the netlist's
devices, so a seed of this run is not the same sample as the seed of the same number in a run
before the new devices (the comparator well's switch, the shared delay-cell bias).
Nothing is signed off while the converter is open.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typ, fine.bad_codes | 0 | 0 | | | met |
| function, fine.bad_codes | 0 | 0 | 0 | 0 | met |
| linearity_fine, fine.error_lsb | 1.5 LSB | 0.797 | 1.083 | 1.012 | met; at slow without margin (below) |
| linearity_coarse, coarse.error_lsb | 1.5 LSB | 0.710 | 1.264 | 0.835 | met |
| linearity_mismatch, 5 seeds at tt | 1.5 LSB | 0.797 to 1.422 | | | met |
| conversion_time, speed.conv_ns | 100 ns | 53.94 | 73.98 | 50.48 | met |
| ripple, ripple.spread_lsb | 1 LSB | | 1 | 1 | met |
| dac_mismatch, 20 seeds at tt | 0.5 LSB | 0.055 to 0.096 | | | met |
| power, fine.power_uw | 300 uW | 268.8 | | | met, 10.4% under the limit |
| startup, startup.delay_ns | 10 ns | 2.614 | 3.255 | 2.646 | met |
| model_sndr, model.sndr_db | 44 dB | 45.74 | 44.28 | | met, model |
| model_agreement, agree.error_lsb | 1 LSB | 1 | | | met, model against schematic |
| model_dnl (stretch), model.dnl_lsb | 0.5 LSB | 0.074 | | | met, model |
| comparator_offset (stretch), sigma of 30 seeds | 3 mV | 1.42 | | | met |
| logic_bench, logic.failures | 0 | 0 | | | met, RTL and synthesised cells in Icarus |
| logic_routing, flow.violations | 0 | 0 | | | met, stock OpenROAD flow |
| logic_setup, flow.setup_slack_ns | 0 ns | 0.184 | | | met, worst of the flow's slow and fast corners |
| logic_hold, flow.hold_slack_ns | 0 ns | 0.262 | | | met, worst of the flow's slow and fast corners |
| edges (own row), edges.bad_codes | 0 | 0 | 0 | 0 | met |
| reset_repeat (own row), edges.repeat_codes | 0 | 0 | 0 | 0 | met |
| plate_residue (own row), fine.residue_mv | 0.5 mV | 0.164 | 0.214 | 0.412 | met; fast rose from 0.267, cause not separated |
| plate_residue_coarse (own row) | 0.5 mV | 0.172 | 0.215 | 0.349 | met |
| plate_residue_ripple (own row) | 0.5 mV | | 0.258 | 0.372 | met |
| dout_decisions (own rows), fine, coarse and 5 seeds | 0 | 0 | 0 | 0 | met |
| conversion_error (own rows), fine, coarse, ripple, speed, edges and 5 seeds | 0 | 0 | 0 | 0 | met |
| frontend_residue (own row), frontend.residue_uv | 500 uV | 79.9 | 121.4 | 39.2 | met |
| range_ends (own row), ends.fs_steps, -40 and 125 C, 1.62 and 1.98 V | 127 steps | 103.96 | 81.62 | 132.76 | missed with fast transistors at 60 C and below, on the pending list |
| held_agreement (own row), agree.held_error_codes | 0.5 codes | 0.196 | | | met, model against schematic |
| model_dense_sweep (own row), model.dense_error_lsb | 1.5 LSB | 1.866 | 2.097 | 1.203 | missed, model |
| powerup_codes (own row), powerup.code_errors | 0 | 0 | 0 | 0 | met |
| powerup_junctions (own row), powerup.forward_mv | 300 mV | 622.8 | 658.1 | 661.0 | missed, on the pending list |
| dac_settling (own rows), fine and coarse .settle_codes | 0.1 codes | 0.066, 0.056 | 0.063, 0.053 | 0.069, 0.059 | met |

The slow fine row is met without margin. On that run's own held plate differences only 39% of
the code grid's phases pass, and with every code taken at a 10 ps maximum step the row reads
1.504 LSB, over the limit by 0.004 (tt 1.218), because three slow codes whose held
differences lie within 0.2 code of a whole code read one higher (`doc/simulation_cost.rst`). The
attempts for margin, a local reference reservoir for the charging switches and a higher gain,
met the slow row with room but lost model_sndr at slow and two of the five mismatch seeds at
tt, and were not kept (`doc/attempts.rst`). The reference's source impedance therefore still
shapes the charging curve, and the datasheet states the source for which the figures hold.
The small DAC bits now settle within 0.07 code before the next decision at every corner
(dac_settling). At slow they had settled only to 55 to 90% before, and that, not the held
difference, was how the supply ripple moved codes there (the failure note on the small DAC bits).
The slow fine row still turns on single codes: a `signoff sim` of the fine bench at slow with
the DAC change alone read 0.945 LSB, because the delay at -63 ps, held at -6.00 codes, read 122
where this run reads 121.

With fast transistors at 60 C and below the converter reads 0 or 255 with OVR inside its
ranges: at -40 C beyond ±3.77 ns (coarse) and ±0.95 ns (fine) at 1.98 V, and beyond ±3.83 ns
(coarse) at 1.62 V; at 27 C the coarse range still fails, beyond ±3.90 to ±3.96 ns from 1.98
to 1.62 V, and the fine range beyond ±0.98 ns at 1.98 V; at 60 C the coarse range beyond
±3.97 ns at 1.98 V and at +4.00 ns at 1.8 V (range_ends, the front end alone at -40 and 125 C; the 27 and 60 C
figures from the same bench run outside CI on commit 50ff5e0; the datasheet's range ends).
The gain at ff and -40 C is 1.7 times the slow corner's, whose rows leave no room for less,
and the four attempts so far did not narrow that spread (the attempts note, range_ends), so the
row is on the pending list.

Outside CI, `make agree` at slow and fast on commit ac5b443 read error_lsb 1 at both and
held_error_codes 0.337 and 0.367 (model against schematic, details in `doc/model.rst`).
The model bench reads sndr_db 45.74, 44.28 and 46.83 dB at tt, slow and fast against 46.29,
44.52 and 47.61 dB for an ideal quantizer at the same gain.

The drawn array (`signoff/tdc_carray.toml`) passed DRC, LVS and extraction in the same run,
with its step error at most 0.123 LSB over the corners and 0.096 LSB over 20 seeds, and its
planted layout fault was caught by LVS. The three planted faults of the converter were
caught: the DAC-driver slip by dac_mismatch, the dropped fine resistor strip by model_sndr
(20.64 dB at tt) and the decision stored in the wrong bit by the logic bench. The comparator
noise that the model uses is a .noise estimate of the integration phase, 129.7 uV rms
input-referred at tt, because ngspice devices are silent in transient. The key parameters
over the corners, the transfer curves and the model's curves are in `doc/datasheet.md`, the
model in `doc/model.rst` and the controller's flow in `doc/flow.rst`. The rows still missed
and the open items, with their attempts, are in `signoff/pending` and `doc/attempts.rst`,
and CI's CPU time, more than twice the 220 CPU-minutes it may take, is explained there and
in `doc/simulation_cost.rst`.

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 | every bench |
| Yosys with read_slang | synthesis of `rtl/tdc_ctrl.sv` to sky130_fd_sc_hd |
| Icarus Verilog 13 | the controller's logic bench (`make logic`) and its event-driven model (`make cosim`) |
| OpenROAD-flow-scripts at `$FLOW_HOME` | the controller's stock flow (`make flow`), platform sky130hd |
| SKY130 PDK at `$PDK_ROOT` | device models and the standard cells' SPICE |
| Python 3 with numpy, scipy, pytest and gdstk | post-processing, generators, the model, the array's drawing and tests (`requirements.txt`) |
| matplotlib | the datasheet's plots (`tools/plot_transfer.py`, `tools/plot_sndr.py`) and `make dnl` |

## Commands

| Command | What it does |
|---|---|
| `make typ` | builds the controller netlist, runs the whole converter at tt with 16 delays per range and prints each code against the ideal; it exits non-zero while a row at tt is missed |
| `make test` | builds, checks the generated files and runs the Python tests (`pytest`) |
| `make size` | gm/ID and delay tables for nfet_01v8 and pfet_01v8, then every device size in `spice/` |
| `make sim BENCH=dac CORNER=slow` | one bench at one corner |
| `make signoff` | `signoff run signoff/tdc.toml`, every row at every corner |
| `make layout` | draws `tdc_carray` with `tools/draw_carray.py`, signs it off with `signoff run signoff/tdc_carray.toml` (DRC, LVS, extraction and the DAC bench on the extracted array), then runs the `dac` and `speed` benches of the converter on it at slow |
| `make logic` | the controller's Icarus testbench against its reference model, on the RTL and on the synthesised cells |
| `make flow` | the stock OpenROAD flow of `rtl/tdc_ctrl.sv` in `build/flow`, then the routed DRC and antenna violations and the worst setup and hold slack over the slow and fast corners with a 5% derate |
| `make range-timing` | after `make flow`, OpenSTA on the routed controller at the slow and fast corners: the window in which RANGE must be steady at ENDD, and the earliest DONE after ENDD |
| `make area` | device area of every block from its netlist, the controller's cells at their Liberty area and the drawn array's outline, with the same again allowed for wiring of every block not drawn |
| `make model RANGE=fine CORNER=tt` | runs the model bench's block decks at CORNER once (kept in `build/model/CORNER/`), then prints the model's SNDR for a sinusoidal delay of 0.9 of full scale in RANGE |
| `make dnl` | the model's DNL and INL of the fine range over a long ramp at CORNER, written to `doc/model_dnl.csv` and `doc/model_dnl.png` |
| `make agree CORNER=slow` | the agreement bench at CORNER outside CI (sign-off runs it at tt alone): prints the code and held difference of the model and the transistors at the 16 fine delays, error_lsb and held_error_codes, and leaves its run in `build/agree/CORNER/` |
| `make cosim` | writes the controller as an event-driven model (its synthesised cells in Icarus inside ngspice, Liberty delays scaled by a chain of the kit's cells) to `build/cosim/`, a subcircuit that can take the transistor netlist's place in a deck; not used by the sign-off decks (`doc/simulation_cost.rst`) |

CI (`.ci/run`) installs the Python packages, builds from source (the controller netlist, its
cells with junction areas and the array's GDS), runs `make test` and then `signoff run` on
every configuration in `signoff/` (`tdc.toml` for the converter, `tdc_carray.toml` for the
drawn array). Rows that are not met yet stand in `signoff/pending` with their reasons, and
CI prints that list.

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

Times are the CPU time of one run with one thread, read off the simulator while eight runs
shared the 8-core machine, on earlier revisions without the sampling windows. With the windows
the agreement bench's whole-converter deck took 1,511 and 1,499 CPU-seconds at slow and fast
(`make agree` on commit ac5b443), so a whole-converter run now takes about 25 CPU-minutes or
more, and the CI run named above took 541 CPU-minutes in all.

| Bench | What it shows | Figures | Time |
|---|---|---|---|
| `fine`, `coarse` | 16 delays over ±0.95 of full scale at 10 MS/s, whole converter | error_lsb, bad_codes, power_uw, residue_mv, dout_mismatch | 19.5 to 20.5 min |
| `speed` | later input edge to ARM, for near-zero and large delays | conv_ns | 4.5 min |
| `ripple` | 0.5 ns fixed, 50 mV pp 23 MHz square on VDD, first ripple edge on the first START | spread_lsb, residue_mv | 20 min |
| `edges` | ringing STOP, lone START, lone STOP, ±30 ns, RST_N in a sample, the first delay again after a RST_N pulse | bad_codes, repeat_codes | 11 min |
| `frontend` | PFD, switches, resistors, array, drivers and the comparator as load: 16 delays a range, VREF from `ref_ohm` and `ref_nh` (10 ohm and 1 nH unless set with `--at`) | tau, t_rst, M, fit residual, step at zero and mapped error of each range before quantization, the share of 64 grid phases that pass 1.5 LSB for the measured transfer and for an exact exponential of the same gain, plate residue, switch share | 3 to 3.5 min |
| `ends` | the same front end at one full scale early and late and at half of it, both ranges, at -40 and 125 C and 1.62 and 1.98 V of each corner | the plate difference held at each end in DAC steps and the code it reads, tau of each side, the delay from which a side reads over-range, fs_steps | 25 s a crossing |
| `dac` | array and drivers, each bit's step on both sides | step_error_lsb | 20 s |
| `comparator` | offset and kickback from floating 2.7 pF plates at common modes 0.1 to 0.6 V, decision time, .noise estimate of the integration phase | offset_mv, kickback_mv | 20 s |
| `startup` | delay cell after VDD ramps from 0 V, fast and slow ramp, with the shared bias and the three other cells on its line | delay_ns | 1 min |
| `dcell` | the four delay cells on their shared bias, each alone and while the others switch | each delay, coupling_pct (largest shift of a delay while the others switch), idle_uw | 35 s, with `make sim BENCH=dcell`; no row uses it, so CI does not run it |
| `powerup` | whole converter: VDD and VREF ramp from 0 V through the package in 10 ns, RST_N is released 0.2 us later (`POWERUP_RESET` in `tdc/stimulus.py`) and 0.5 ns is converted twice, then once settled; after a power-down the same with a 1 us ramp; every MOSFET's source and drain junction against its body, from the flattened netlist | code_errors, forward_mv | 12 to 14 min |
| `model` | the frontend and comparator decks and a supply-coupling deck (`benches/coupling.spice`) on the corner's models, then the model | sndr_db beside sndr_ideal_db (an ideal quantizer at the same gain), dnl_lsb, dense_error_lsb and the parameters used | 3 to 5 min |
| `agree` | the same block decks and the fine bench at tt, then the model at the fine bench's 16 delays: codes, and the plate difference held before the first decision in codes | error_lsb, held_error_codes | 25 min |
| `logic` | `tdc_ctrl` in Icarus against a reference model of one conversion, with the analog blocks as behavioural delays: 4,000 random conversions a pass with lone edges, second edges near the time-out, RST_N pulses and RANGE changes at random times, and a reset test that fails on any unknown or floating output; once on the RTL and once on the synthesised cells | failures | 15 s |
| `flow` | the stock OpenROAD flow of `tdc_ctrl` on sky130hd, then OpenSTA on the routed block at its slow and fast corners with a 5% derate | violations, setup_slack_ns, hold_slack_ns | 3 to 4 min on 2 threads |

The whole-converter decks (`fine`, `coarse`, `ripple`, `speed`, `edges`, `powerup`) are written by
`tools/gen_benches.py` from `tdc/stimulus.py` and run at a 100 ps maximum step, with a
breakpoint every 35 ps in each sampling window (from 0.1 ns before every rising input edge to
5 ns after it), which keeps the step under 20 ps from the first edge to the first decision.
The powerup deck runs its ramps, resets and waits at up to 5 ns and holds the step to 100 ps
or less around each conversion with a breakpoint every 250 ps, so it costs about half a
16-conversion deck.
`tools/gen_benches.py` also writes the `ends` deck from the `frontend` deck, changing only its delays and measures.
`tdc/conversions.py` reads their traces and prints, beside each code, the plate difference
held before the first decision in codes of the deck's own DAC step. The capacitor array's netlist is written by
`tools/gen_carray.py` and its layout by `tools/draw_carray.py`. The generated netlists are
committed, and `make test` checks that they are current.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/map_constant.rst`: how the map constant of each range was chosen.
- `doc/failures/`: one note for each design failure met so far, with its cause and fix.
- `doc/datasheet.md`: key parameters over the corners, the transfer curves and the model's
  curves.
- `doc/simulation_cost.rst`: where a whole-converter run spends its time, and the simulator
  options that were tried.
- `doc/attempts.rst`: the recorded attempts on the rows still missed.
- `doc/model.rst`: the model's equations, where its parameters come from, and its figures.
- `doc/power.rst`: power split by block, and the changes to the delay cells' bias and the
  controller's code latches.
- `doc/flow.rst`: the controller's stock flow, its event clocks and the flow settings that
  differ from the stock ones.
- `doc/crossed_corners.rst`: each block's shortest bench at crossings of process, supply,
  temperature and the passives, run once outside CI.
