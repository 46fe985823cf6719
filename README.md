# CELDA

CELDA is a closed-loop class-D earpiece driver for hearing-aid and earbud chips in IHP SG13G2. It takes the chip's 1.2 V differential PWM audio stream at a 400 kHz carrier and drives a bridge-tied 16 Ω receiver from a 3.0 to 3.6 V battery. The stream and both bridge outputs are summed through resistors at the virtual grounds of the first of three cascaded integrators, so the gain is set by a resistor ratio and by the stream rail VIO, and battery ripple is suppressed by the loop gain. The later two integrators each carry a series-RC zero at 55 kHz. A continuous-time comparator closes the loop through two tapered gate drivers with NOR dead time and the H-bridge.

```
 INP,INN ─R_in─┐                        ┌─ int2 ─ int3 ─ comparator ─┬─ driver A ─ leg A ─ OUTA ─ L,C ─┐
 (1.2 V PWM)   ├─ int1 (OTA, 5 pF) ─────┘  (series-RC zeros)          └─ driver B ─ leg B ─ OUTB ─ L,C ─┤ 16 Ω
 OUTA,OUTB ─R_fb┤                                                                                       │
 trim DAC ─────┘   bias (beta multiplier) feeds every block                                             ┘
```

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, rppd and cap_cmim under `cells/`. The design is at its first transistor cut. The whole loop tracks the stream with two bridge edges per stream period at tt, ss_hot and ss_cold, and nothing is drawn yet. At ff_cold (3.6 V) the comparator fires again within a stream state, which is open.

## Results

Every figure below comes from the schematic (transistors with estimated wire loads). Nothing is drawn or extracted yet, and the model does not exist yet. The whole-loop figures (tone, psrr, quiet, loop, idle) come from the `signoff run` of CI on commit 55f9789, and the block figures from `signoff sim signoff/celda.toml BENCH --corner C` on the same netlists. A row marked open is on `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| psrr_10k | ≥ 55 dB | 61.6 | 57.8 | 58.1 | not measured, the run passed its 45-minute limit (open) | psrr |
| efficiency | ≥ 80% | 87.8 | 86.2 | 87.7 | 88.3 | tone |
| dead_time_min | ≥ 1 ns | 2.19 | 3.26 | 2.52 | 1.59 | deadtime |
| dead_time_max | ≤ 5 ns | 2.44 | 3.76 | 2.93 | 1.66 | deadtime |
| offset_trimmed | ±2 mV, 30 samples | −0.71 to 0.70 |  |  |  | trim |
| idle_current | ≤ 2 mA | 0.77 |  |  |  | idle |
| thdn_1k | ≤ 0.1% | open: model not built |  |  |  | model |
| pout_1pct | ≥ 160 mW |  | open: model not built |  |  | model |
| psrr_1k (stretch) | ≥ 75 dB | not built |  |  |  | model |
| noise_a (stretch) | ≤ 25 µV | 37.0 (missed) |  |  |  | noise |
| offset_pretrim (stretch) | ±24 mV, 30 samples | −10.5 to 11.2 |  |  |  | trim |
| function_tt | 7.2 to 9.2 dB | 8.19 |  |  |  | tone |
| function | 7.2 to 9.2 dB | 8.19 | 8.19 | 8.19 | 8.19 | tone |
| ota_pm | ≥ 45° | 54.8 | 57.8 | 57.2 | 51.1 | ota |
| ota_cm_pm | ≥ 45° | 90.8 | 92.1 | 98.4 | 88.0 | ota |
| bias_startup | ≤ 20 µs | 1.12 | 1.63 | 1.34 | 0.79 | startup |
| loop_pm | ≥ 30° | 42.5 | 49.4 | 48.7 | no crossing below 310 kHz (open) | loop |
| trim_span_neg | ≤ −24 mV | −24.48 | −24.42 | −24.45 | −24.54 | trim |
| trim_span_pos | ≥ 24 mV | 24.34 | 24.30 | 24.36 | 24.39 | trim |
| trim_step | ≤ 1.6 mV | 1.583 | 1.579 | 1.581 | 1.587 | trim |
| trim_monotonic | ≥ 0.05 mV, 30 samples | 1.563 to 1.569 |  |  |  | trim |
| model_match | ±3 dB | open: model not built |  |  |  | model |
| logic rows (5) | see limits | open: sequencer not built |  |  |  | logic, flow |
| tone_edges (own) | 2.0 | 2.00 | 2.00 | 2.00 | 4.33 (open) | tone |
| psrr_edges (own) | 2.0 | 2.00 | 2.00 | 2.00 | not measured (open) | psrr |
| quiet_load_10k (own) | ≤ 20 µV | 7.0 |  |  |  | quiet |
| segment_phase (own) | ≤ 3° | 0.14 | 0.16 | 0.15 | 0.13 | segments |
| trim_step_mismatch (own) | ≤ 1.6 mV, 30 samples | 1.581 to 1.586 |  |  |  | trim |
| trim_span_neg_mismatch (own) | ≤ −24 mV, 30 samples | −24.52 to −24.45 |  |  |  | trim |
| trim_span_pos_mismatch (own) | ≥ 24 mV, 30 samples | 24.31 to 24.38 |  |  |  | trim |

Samples rows ran 30 fixed-seed mismatch samples at typical, and their column gives the range over the samples.

The CPU time of one whole-loop run is about 21 minutes for the 150 µs psrr record at typical and about 40 minutes for the 225 µs tone record, each on one core while seven other runs shared the machine. A whole CI run on 8 cores took 86 minutes (494 CPU minutes), far above the 30-minute aim, because the tone run takes 40 minutes at typical and 70 minutes at ff_cold, where the comparator fires more than twice per stream period. On a 2-core machine CI would not finish within 120 minutes, so the records must shrink before the next corners are closed.

## Blocks

| Subcircuit | File | Contents |
|---|---|---|
| celda_ota | cells/celda_ota.spice | fully differential two-stage OTA, PMOS inputs, RC Miller compensation, resistive CM sensing, 143 µA |
| celda_int1 | cells/celda_int1.spice, layout/celda_int1.tcl | OTA, R_in = 45.8 k and R_fb = 137.5 k from one 22.9 k unit (2 and 6), 5 pF, trim DAC; drawn in Magic, 958 × 309 µm |
| celda_int2, celda_int3 | cells/celda_int2.spice, cells/celda_int3.spice | OTA, 116 k and 145 k, 50 pF with 58 k zero resistor, output clamps |
| celda_trim_dac | cells/celda_trim_dac.spice | 32-tap rppd string and binary-tree mux, generated by scripts/trim_dac_netlist.tcl |
| celda_comparator | cells/celda_comparator.spice | PMOS pair with cross-coupled NMOS load (1.9 times the diode, 97 to 129 mV of hysteresis), buffered to the rail |
| celda_gate_driver | cells/celda_gate_driver.spice | enable level shift, NOR dead time sensing the power gates, tapered chains |
| celda_hbridge | cells/celda_hbridge.spice | two legs, 12 mm PMOS over 6.4 mm NMOS, two instances per switch |
| celda_bias | cells/celda_bias.spice | beta multiplier with start-up and power-down, five 10 µA outputs |
| celda_core | cells/celda_core.spice | the whole amplifier |

## Pins

| Pin | Domain | Function |
|---|---|---|
| PVDD, PGND | 3.0 to 3.6 V | H-bridge and gate drivers |
| AVDD, AGND | 3.0 to 3.6 V | loop filter, comparator, bias and trim DAC, tied to PVDD and PGND at the battery |
| VIO | 1.2 V | stream rail, gain and trim reference, loop-filter common mode |
| INP, INN | VIO logic | complementary PWM stream at 400 kHz, duty 2 to 98%, 50% is silence |
| OUTA, OUTB | PVDD | bridge outputs to the LC filter |
| T0 to T4 | VIO logic | offset trim code k = 0 to 31, T0 is the LSB |
| EN | VIO logic | enable, low powers the bias down and holds both legs low |

The kit rates HV gates to 3.3 V at the lengths used here. The battery range reaches 3.6 V, and 3.7 V at the ripple crest, so operation from 3.3 to 3.7 V is a reliability exception of this design. In the dead time the inductor current drives each bridge output beyond the rails through a body diode, by up to the `bridge_overshoot` figure of the tone bench (own row, at most 1.5 V), which is a second reliability exception of the bridge. Part of that overshoot comes from the kit model, whose diode drop at a given current grows with the fingers per instance.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Magic, Tcl with tcllib, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.

Set up and run the whole loop at typical with its figures (tone, ripple rejection and idle current):

    apt-get install -y tcl tcllib make patch && make tt

Run the tests of the project's own measurements:

    make test

`bash .ci/run` does both, then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. One bench at one corner is `signoff sim signoff/celda.toml BENCH --corner tt`. `make build` draws celda_int1 into `build/gds/` and writes its extraction, with parallel fingers merged, into `build/extracted/`. Two longer runs are make targets outside CI: `make crossings` runs each block's testbench at the corner crossings (Corner crossings, under `doc/`), and `make compare` runs the whole-loop records against long ones at tt and ss_hot.

## Measurements

The testbenches write their waveforms with `wrdata`, and Tcl scripts under `scripts/` turn them into figures. `scripts/measure.tcl` holds the Fourier projection, a least-squares fit of one tone with its own DC term (for the tone's half period), THD, time-weighted mean and rms, threshold crossings and A-weighting. `scripts/loopgain.tcl` finds the loop's unity-gain crossing from injected tones, `scripts/deadtime.tcl` times the bridge gates, and `scripts/trim_search.tcl` runs the binary trim search. Each has tests under `tests/`, run by `make test`.

## Documents

- `doc/design_review.rst`: the plan's review findings and the run that covers each.
- `doc/notes/`: each design failure met so far, with its cause and fix.
- `doc/crossings.rst`: the block testbenches at the corner crossings.
- `doc/celda_int1_layout.png`: the drawn first integrator.
- `signoff/pending`: every row, cell and fault not yet met or built.
