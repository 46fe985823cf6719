# CELDA

CELDA is a closed-loop class-D earpiece driver for hearing-aid and earbud chips in IHP SG13G2. It takes the chip's 1.2 V differential PWM audio stream at a 400 kHz carrier and drives a bridge-tied 16 Ω receiver from a 3.0 to 3.6 V battery. The stream and both bridge outputs are summed through resistors at the virtual grounds of the first of three cascaded integrators, so the gain is set by a resistor ratio and by the stream rail VIO, and battery ripple is suppressed by the loop gain. The later two integrators each carry a series-RC zero at 55 kHz. A continuous-time comparator closes the loop through two tapered gate drivers with NOR dead time and the H-bridge.

```
 INP,INN ─R_in─┐                        ┌─ int2 ─ int3 ─ comparator ─┬─ driver A ─ leg A ─ OUTA ─ L,C ─┐
 (1.2 V PWM)   ├─ int1 (OTA, 5 pF) ─────┘  (series-RC zeros)          └─ driver B ─ leg B ─ OUTB ─ L,C ─┤ 16 Ω
 OUTA,OUTB ─R_fb┤                                                                                       │
 trim DAC ─────┘   bias (beta multiplier) feeds every block                                             ┘
```

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, rppd and cap_cmim under `cells/`. The loop gain G is 3.0, the comparator has 97 to 129 mV of hysteresis for the ripple crest at ff_cold, and the first integrator is drawn in Magic and simulated from its extraction. The whole-loop runs at ss_hot and ss_cold track the stream, while several runs at tt and ff_cold are stopped by ngspice before they give a figure (Results).

## Results

The figures below come from the `signoff run` of the CI run on commit f8a4d90 (a clean clone, empty HOME, the run held to 2 cores with `taskset -c 0,1`). Int1 is simulated from its extracted layout (capacitance only, parallel fingers merged) in every bench that holds it, and every other block from its schematic with estimated wire loads; the Netlist column says which. The model does not exist yet. A row marked open is on `signoff/pending`. "stops" means that ngspice ended the run with "timestep too small" (Whole-loop time step, under `doc/notes`), so the run gave no figure; which runs stop changes with any change of the netlist.

| Row | Limit | Netlist | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| psrr_10k | ≥ 55 dB | int1 extracted | stops (open) | 56.62 | 42.39 (open) | stops (open) | psrr |
| efficiency | ≥ 80% | int1 extracted | stops (open) | 86.9 | 88.5 | stops (open) | tone |
| dead_time_min | ≥ 1 ns | schematic | 2.24 | 3.19 | 2.48 | 1.59 | deadtime |
| dead_time_max | ≤ 5 ns | schematic | 2.47 | 3.76 | 2.97 | 1.70 | deadtime |
| offset_trimmed | ±2 mV, 30 samples | int1 extracted | −0.68 to 0.70 | | | | trim |
| idle_current | ≤ 2 mA | int1 extracted | 0.786 | | | | idle |
| thdn_1k, pout_1pct, model_match | see limits | | open: model not built | | | | model |
| psrr_1k (stretch) | ≥ 75 dB | | not built | | | | model |
| noise_a (stretch) | ≤ 25 µV | int1 extracted | 39.3 (missed) | | | | noise |
| offset_pretrim (stretch) | ±24 mV, 30 samples | int1 extracted | −15.6 to 12.3 | | | | trim |
| function_tt, function | 7.2 to 9.2 dB | int1 extracted | stops (open) | 8.95 | 9.00 | stops (open) | tone |
| ota_pm | ≥ 45° | int1 extracted | 55.1 | 58.2 | 59.0 | 51.3 | ota |
| ota_cm_pm | ≥ 45° | int1 extracted | 64.8 | 68.2 | 72.2 | 60.0 | ota |
| bias_startup | ≤ 20 µs | schematic | 1.12 | 1.63 | 1.34 | 0.79 | startup |
| loop_pm | ≥ 30° | int1 extracted | 44.1 | 49.9 | 48.4 | stops (open) | loop |
| trim_span_neg | ≤ −24 mV | int1 extracted | −24.50 | −24.46 | −24.48 | −24.54 | trim |
| trim_span_pos | ≥ 24 mV | int1 extracted | 24.36 | 24.34 | 24.38 | 24.39 | trim |
| trim_step | ≤ 1.6 mV | int1 extracted | 1.584 | 1.581 | 1.582 | 1.587 | trim |
| trim_monotonic | ≥ 0.05 mV, 30 samples | int1 extracted | 1.564 to 1.568 | | | | trim |
| logic rows (5) | see limits | | open: sequencer not built | | | | logic, flow |
| tone_edges (own) | 2.0 | int1 extracted | stops (open) | 2.000 | 2.000 | stops (open) | tone |
| psrr_edges (own) | 2.0 | int1 extracted | stops (open) | 2.000 | 2.000 | stops (open) | psrr |
| mismatch_edges (own) | 2.0, 5 samples | int1 extracted | 2.000 on 4 samples, sample 5 stops (open) | | | | mismatch |
| mismatch_offset (own) | ±24 mV, 5 samples | int1 extracted | −8.3 to 8.1 on 4 samples, sample 5 stops (open) | | | | mismatch |
| ota_psrr (own) | ≥ 72 dB, 30 samples | int1 extracted | 96.4 to 123.9 | | | | ota_supply |
| int1_battery_rejection (own) | ≥ 70 dB, 30 samples | int1 extracted | 71.5 to 108.6 | | | | ota_supply |
| bridge_overshoot (own) | ≤ 1.5 V | int1 extracted | stops (open) | 1.66 (open) | 1.79 (open) | stops (open) | tone |
| quiet_load_10k (own) | ≤ 20 µV | int1 extracted | stops (open) | | | | quiet |
| segment_phase (own) | ≤ 3° | schematic | 0.14 | 0.16 | 0.15 | 0.13 | segments |
| trim_step_mismatch (own) | ≤ 1.6 mV, 30 samples | int1 extracted | 1.582 to 1.587 | | | | trim |
| trim_span_neg_mismatch (own) | ≤ −24 mV, 30 samples | int1 extracted | −24.52 to −24.48 | | | | trim |
| trim_span_pos_mismatch (own) | ≥ 24 mV, 30 samples | int1 extracted | 24.34 to 24.39 | | | | trim |

Samples rows ran 30 (or 5) fixed-seed mismatch samples at typical, and their column gives the range over the samples. The two planted circuit faults were caught (no start-up device fails bias_startup, dead-time sensing before the final stage fails dead_time_min). loop_pm at ss_hot reads 49.85° and the efficiency over the half tone period of the record reads up to 0.8 points high against a whole period (Short and long whole-loop records, under `doc/`). PSRR at ss_cold misses by 12.6 dB: the loop, not the measurement, passes the ripple there (Ripple rejection at ss_cold, under `doc/notes`). Outside CI, `make psrr-mismatch` gave 55.17 to 57.73 dB at ss_hot over five mismatch samples (Ripple rejection under mismatch, under `doc/notes`).

The drawn int1 has its own configuration, `signoff/celda_int1.toml`, which ended SIGNOFF PASS in the same CI run: zero DRC errors in the kit's KLayout deck, an LVS match, and ota_pm on the extraction at every corner. The layout fault (one feedback resistor unit left out) is caught by LVS. The cell measures 958 × 384 µm (doc/celda_int1_layout.png).

That CI run, held to 2 cores, took 68 minutes (4100 s) and 135 CPU minutes (8075 s user and 27 s sys), so it fits the 120-minute limit on a 2-core machine, but not the plan's 100 CPU minutes for this step. The last CI run, on commit 0ca61cf (a clean clone, empty HOME, 8 cores; that commit only moves the crossing search of `scripts/measure.tcl` into one procedure), gave the same figures and verdicts in 18 minutes (1076 s) and 127 CPU minutes (7565 s user and 27 s sys), also above the 100 CPU minutes. A whole-loop run costs about 4.7 CPU-s per µs of loop on one core (run by hand; Whole-loop time step, under `doc/notes`), against the plan's 1.5; that and the ngspice stops are open items of `signoff/pending`.

## Blocks

| Subcircuit | File | Contents |
|---|---|---|
| celda_ota | cells/celda_ota.spice | fully differential two-stage OTA, PMOS inputs, RC Miller compensation, resistive CM sensing, 143 µA |
| celda_int1 | cells/celda_int1.spice, layout/celda_int1.tcl | OTA, R_in = 45.8 k and R_fb = 137.5 k from one 22.9 k rppd unit 2 µm wide (2 and 6), 5 pF, trim DAC; drawn in Magic, 958 × 384 µm |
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

`bash .ci/run` does both, then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. One bench at one corner is `signoff sim signoff/celda.toml BENCH --corner tt`. `make build` draws celda_int1 into `build/gds/` and writes its extraction, with parallel fingers merged, into `build/extracted/`. Longer runs are make targets outside CI: `make crossings` runs each block's testbench at the corner crossings (Corner crossings, under `doc/`), `make compare` runs the whole-loop records against long ones at tt and ss_hot (Short and long whole-loop records, under `doc/`), and `make psrr-mismatch` runs the psrr bench at ss_hot under five mismatch samples. `make plot` redraws `doc/celda_int1_layout.png` from the layout; it needs `xvfb-run` (Debian package xvfb) and ImageMagick.

## Measurements

The testbenches write their waveforms with `wrdata`, and Tcl scripts under `scripts/` turn them into figures. `scripts/measure.tcl` holds the Fourier projection, a least-squares fit of one tone with its own DC term (for the tone's half period), THD, time-weighted mean and rms, threshold crossings, the bridge's edges per stream period counted between the stream's own edges, and A-weighting. The ripple benches measure one ripple period from 50 to 150 µs, after the loop has settled from its held operating point. `scripts/loopgain.tcl` finds the loop's unity-gain crossing from injected tones, `scripts/deadtime.tcl` times the bridge gates, and `scripts/trim_search.tcl` runs the binary trim search. Each has tests under `tests/`, run by `make test`.

## Documents

- `doc/design_review.rst`: the plan's review findings and the run that covers each.
- `doc/notes/`: each design failure met so far, with its cause and fix.
- `doc/crossings.rst`: the block testbenches at the corner crossings.
- `doc/record_comparison.rst`: the short whole-loop records against long ones.
- `doc/celda_int1_layout.png`: the drawn first integrator, written by `layout/plot_int1.tcl`.
- `signoff/pending`: every row, cell and fault not yet met or built.
