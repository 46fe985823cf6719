# CELDA

CELDA is a closed-loop class-D earpiece driver for hearing-aid and earbud chips in IHP SG13G2. It takes the chip's 1.2 V differential PWM audio stream at a 400 kHz carrier and drives a bridge-tied 16 Ω receiver from a 3.0 to 3.6 V battery. The stream and both bridge outputs are summed through resistors at the virtual grounds of the first of three cascaded integrators, so the gain is set by a resistor ratio and by the stream rail VIO, and battery ripple is suppressed by the loop gain. The later two integrators each carry a series-RC zero at 55 kHz. A continuous-time comparator closes the loop through two tapered gate drivers with NOR dead time and the H-bridge.

```
 INP,INN ─R_in─┐                        ┌─ int2 ─ int3 ─ comparator ─┬─ driver A ─ leg A ─ OUTA ─ L,C ─┐
 (1.2 V PWM)   ├─ int1 (OTA, 15 pF) ────┘  (series-RC zeros)          └─ driver B ─ leg B ─ OUTB ─ L,C ─┤ 16 Ω
 OUTA,OUTB ─R_fb┤                                                                                       │
 trim DAC ─────┘   bias (beta multiplier) feeds every block                                             ┘
```

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, rppd and cap_cmim under `cells/`. The loop gain G is 3.0, and the loop filter is scaled for dynamic range, so the first integrator's OTA never slews. The comparator has 99 to 130 mV of hysteresis for the ripple crest at ff_cold and real capacitance on its latch, so ngspice follows every regeneration. Schottky clamps hold the bridge outputs within 0.7 V of the rails in the dead time. The first integrator is drawn in Magic and simulated from its extraction, and every whole-loop run reaches its end at every corner (Results).

## Results

The figures below come from the `signoff run` of the CI run on commit 5f72579 (a clean clone, empty HOME, 8 cores); they are the same as those of the run on commit ca82eea to the printed digits. The whole-loop testbenches (tone, psrr, quiet, loop, idle, mismatch) integrate by the trapezoidal rule with KLU at a 2 ns maximum step and reltol 1e-4; the block testbenches use Gear (Whole-loop cost, under `doc/notes`). Int1 is simulated from the project's extraction of its layout (capacitance only, parallel fingers merged) in every testbench that holds it, and every other block from its schematic with estimated wire loads. The real-number model (Model) is not yet run by sign-off. A row marked open is on `signoff/pending`.

| Row | Limit | Netlist | tt | ss_hot | ss_cold | ff_cold | Testbench |
|---|---|---|---|---|---|---|---|
| psrr_10k | ≥ 55 dB | int1 extracted | 62.29 | 57.63 | 58.22 | 66.64 | psrr |
| efficiency | ≥ 80% | int1 extracted | 88.16 | 86.21 | 88.20 | 89.05 | tone |
| dead_time_min | ≥ 1 ns | schematic | 2.25 | 3.26 | 2.53 | 1.60 | deadtime |
| dead_time_max | ≤ 5 ns | schematic | 2.49 | 3.80 | 3.00 | 1.72 | deadtime |
| offset_trimmed | ±2 mV, 30 samples | int1 extracted | −0.78 to 0.77 | | | | trim |
| idle_current | ≤ 2 mA | int1 extracted | 1.188 | | | | idle |
| thdn_1k, pout_1pct, model_match | see limits | | open: model not built | | | | model, psrr |
| psrr_1k (stretch) | ≥ 75 dB | | not built | | | | model |
| noise_a (stretch) | ≤ 25 µV | int1 extracted | 39.3 (missed) | | | | noise |
| offset_pretrim (stretch) | ±24 mV, 30 samples | int1 extracted | −22.1 to 13.5 | | | | trim |
| function_tt, function | 7.2 to 9.2 dB | int1 extracted | 8.943 | 8.944 | 8.944 | 8.943 | tone |
| ota_pm | ≥ 45° | int1 extracted | 53.1 | 56.2 | 56.4 | 49.4 | ota |
| ota_cm_pm | ≥ 45° | int1 extracted | 65.3 | 68.5 | 68.3 | 61.4 | ota |
| bias_startup | ≤ 20 µs | schematic | 1.12 | 1.63 | 1.34 | 0.79 | startup |
| loop_pm | ≥ 30° | int1 extracted | 44.5 | 50.1 | 49.6 | 36.2 | loop |
| trim_span_neg | ≤ −24 mV | int1 extracted | −24.50 | −24.46 | −24.48 | −24.54 | trim |
| trim_span_pos | ≥ 24 mV | int1 extracted | 24.36 | 24.34 | 24.38 | 24.39 | trim |
| trim_step | ≤ 1.6 mV | int1 extracted | 1.584 | 1.581 | 1.582 | 1.587 | trim |
| trim_monotonic | ≥ 0.05 mV, 30 samples | int1 extracted | 1.564 to 1.570 | | | | trim |
| logic rows (5) | see limits | | open: sequencer not built | | | | logic, flow |
| tone_edges (own) | 2.0 | int1 extracted | 2.000 | 2.000 | 2.000 | 2.000 | tone |
| psrr_edges (own) | 2.0 | int1 extracted | 2.000 | 2.000 | 2.000 | 2.000 | psrr |
| int1_swing (own) | ≤ 0.8 V | int1 extracted | 0.741 | 0.763 | 0.729 | 0.664 | psrr |
| int1_vg_10k (own) | ≤ 20 µV | int1 extracted | 0.57 | 0.62 | 0.65 | 0.63 | psrr |
| int1_vg_mean (own) | ±1 mV | int1 extracted | 0.002 | 0.002 | 0.003 | 0.001 | psrr |
| int1_source (own) | ≥ 1.5 | int1 extracted | 2.21 | 2.57 | 1.91 | 1.99 | ota |
| comparator_hysteresis (own) | ≥ 94 mV | schematic | 113.0 | 130.3 | 104.4 | 98.8 | comparator |
| comparator_delay (own, stretch) | ≤ 15 ns | schematic | 14.98 | 17.19 (missed) | 15.42 (missed) | 13.27 | comparator |
| mismatch_edges (own) | 2.0, 5 samples | int1 extracted | 2.000 on every sample | | | | mismatch |
| mismatch_offset (own) | ±24 mV, 5 samples | int1 extracted | −7.58 to 15.04 | | | | mismatch |
| ota_psrr (own) | ≥ 72 dB, 30 samples | int1 extracted | 93.8 to 99.0 | | | | ota_supply |
| int1_battery_rejection (own) | ≥ 70 dB, 30 samples | int1 extracted | 71.3 to 98.1 | | | | ota_supply |
| bridge_overshoot (own) | ≤ 1.5 V | int1 extracted | 0.675 | 0.692 | 0.685 | 0.672 | tone |
| quiet_load_10k (own) | ≤ 20 µV | int1 extracted | 0.63 | | | | quiet |
| segment_phase (own) | ≤ 3° | schematic | 0.14 | 0.16 | 0.15 | 0.13 | segments |
| trim_step_mismatch (own) | ≤ 1.6 mV, 30 samples | int1 extracted | 1.582 to 1.586 | | | | trim |
| trim_span_neg_mismatch (own) | ≤ −24 mV, 30 samples | int1 extracted | −24.53 to −24.46 | | | | trim |
| trim_span_pos_mismatch (own) | ≥ 24 mV, 30 samples | int1 extracted | 24.33 to 24.40 | | | | trim |

Samples rows ran 30 (or 5) fixed-seed mismatch samples at typical, and their column gives the range over the samples. The two planted circuit faults were caught (no start-up device fails bias_startup, dead-time sensing before the final stage fails dead_time_min). The comparator's delay misses its 15 ns budget at the slow corners because of the regeneration capacitors, which the loop margin absorbs (Comparator latch regeneration, under `doc/notes`). Outside CI, `make psrr-mismatch` (2026-12-23, int1 extracted, the netlists of commit 4763889, whose merged rail clamps were later taken back) gave 55.11 to 58.32 dB at ss_hot over five mismatch samples, every sample at 55 dB or more but the worst with only 0.11 dB to spare, against 57.66 dB without mismatch (Ripple rejection under mismatch).

Outside CI, on commit 6ccc0be (the netlists of the CI run): at the five crossing corners of `sweeps/crossings.toml` every whole-loop run reached its end with two bridge edges per stream period, and the low-VIO case (ff_cold with VIO at 1.14 V) gives 65.55 dB of ripple rejection and 34.8° of loop margin. Int1's swing passes its 0.8 V budget at ff_hot_3v0 (1.078 V) and tt_bcs (0.905 V), with no slewing at its virtual grounds, and ripple rejection at ff_hot_3v0 is 55.66 dB, the least margin of any corner; both are open on `signoff/pending` (`int1_swing_crossings`), with the trim span at low VIO (`trim_span_low_vio`) (Corner crossings, under `doc/`). These crossing, variation and clipping runs used Gear and the sparse solver. The long records agree with CI's short ones at tt and ss_hot within their bounds, and the long ripple records with the trapezoidal rule and the inductor start current put CI's 50 to 150 µs window within 0.09 dB of the 50 to 250 µs figure at both corners (Short and long whole-loop records). The loop kept two edges per stream period with the ripple at 1 and 20 kHz and the duty at 10 and 90%, and followed the stream again 10 µs after an overload at ss_cold (Whole-loop runs outside CI).

The drawn int1 has its own configuration, `signoff/celda_int1.toml`, which ended SIGNOFF PASS in the same CI run: zero DRC errors in the kit's KLayout deck, an LVS match, and ota_pm on the extraction at every corner (82.7° at tt, 75.5° worst at ss_cold). The layout fault (one feedback resistor unit left out) is caught by LVS. The cell measures 301 × 527 µm (`doc/celda_int1_layout.png`).

The CI run on commit 5f72579 (2026-12-23, a clean clone with an empty HOME, on eight cores of a 2.0 GHz AMD EPYC with nothing else running) took 59.6 minutes of wall time and 341.5 CPU minutes (20416.7 s user, 70.2 s system); its celda spec group took 3475 s. The run on commit ca82eea, with the same circuit and benches, had taken 52.1 minutes and 297 CPU minutes on the same machine, so the CPU totals of these two eight-core runs differ by 15%. The CI run on commit 4763889 held to two of the same eight cores (`taskset -c 0,1`, so signoff ran two runs at a time, with the other six cores idle; this is not a two-core machine, whose cache and memory may differ) took 115.7 minutes of wall time and 214.6 CPU minutes (12833 s user, 42 s system), with a spec group of 6728 s. That commit's merged rail clamps stopped the psrr run at ff_cold at its first time point and the planted dead-time fault's run at ss_cold, so it ended SIGNOFF FAIL; the clamps were taken back in 5f72579, which changes nothing else. The missing psrr run is about 150 µs of loop, roughly 15 CPU minutes and 7 to 8 minutes of wall time at two runs at a time, so two cores need about 123 minutes and 230 CPU minutes for a whole CI run: over the 120-minute limit and the 200 CPU minutes that the plan allows (`ci_budget`). A whole-loop run costs more CPU when more runs share the machine: the same 10 µs of the psrr deck took 60 to 61 CPU-s with two runs at a time and 85 to 98 with eight (Whole-loop cost, under `doc/notes`), so the eight-core total is the larger one. The 19 whole-loop runs hold 1800 µs of loop; they took 8.9 CPU-s per µs with eight runs side by side in the run on commit ca82eea, and about 6 to 7 with two by an estimate from the two-core run's total, against the plan's 1.5 (`loop_cost`). The levers tried, and why the 2 ns ceiling and the tolerances stay (the comparator's regeneration), are in the Whole-loop cost note.

## Blocks

| Subcircuit | File | Contents |
|---|---|---|
| celda_ota | cells/celda_ota.spice | fully differential two-stage OTA, PMOS inputs, RC Miller compensation with a 7.5 k nulling resistor, resistive CM sensing, an output stage of eight bias units, 225 µA at tt |
| celda_int1 | cells/celda_int1.spice, layout/celda_int1.tcl | OTA, R_in = 45.8 k and R_fb = 137.5 k from one 22.9 k rppd unit 2 µm wide (2 and 6), 15 pF per side as twelve 28.85 µm cmim units in common centroid, trim DAC; drawn in Magic, 301 × 527 µm, with the virtual grounds labelled |
| celda_int2, celda_int3 | cells/celda_int2.spice, cells/celda_int3.spice | OTA, 38.67 k and 145 k, 50 pF with 58 k zero resistor, output clamps |
| celda_trim_dac | cells/celda_trim_dac.spice | 32-tap rppd string and binary-tree mux, generated by scripts/trim_dac_netlist.tcl |
| celda_comparator | cells/celda_comparator.spice | PMOS pair with cross-coupled NMOS load (1.9 times the diode, 99 to 130 mV of hysteresis), 20 fF of cmim on each latch and mirror node, buffered to the rail |
| celda_gate_driver | cells/celda_gate_driver.spice | enable level shift, NOR dead time sensing the power gates, tapered chains |
| celda_hbridge | cells/celda_hbridge.spice | two legs, 12 mm PMOS over 6.4 mm NMOS, two instances per switch, six schottky_nbl1 arrays of 10 by 10 from each output to each rail |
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

The kit rates HV gates to 3.3 V at the lengths used here. The battery range reaches 3.6 V, and 3.7 V at the ripple crest, so operation from 3.3 to 3.7 V is a reliability exception of this design. In the dead time the inductor current flows through the Schottky rail clamps, which hold each bridge output within 0.7 V of its rail (own row `bridge_overshoot`, at most 1.5 V). Their leakage adds about 0.16 mA to the idle current at tt (Bridge transient stopped at the first dead time, under `doc/notes`).

## Model

`model/` holds a timed real-number SystemVerilog model of the whole amplifier, one module a file, built with Verilator 5 (`--binary --timing`). Each integrator is fully differential, with an OTA of finite DC gain and one pole at its unity-gain frequency, and int2 and int3 carry their series-RC zeros and output clamps. The comparator has its hysteresis and delay, each leg its driver delay, dead time and on-resistance, and in the dead time the inductor current carries the output to a rail, 0.7 V beyond it. The battery, its 0.1 Ω and the pin decoupling, the LC filter and the 16 Ω receiver are those of the testbenches, so ripple and load current both move PVDD. The model integrates with a fixed step. Switching times are not tied to the step, because the comparator's crossing is interpolated inside the step and each leg reports the fraction of the step that it spends in each state. Each row of the model's record averages one whole carrier period of the load voltage, so carrier harmonics cannot alias into the audio band.

The model reads its block parameters from a parameter file of `name value` lines (SI units, `#` starts a comment) with the names below. `tests/cases/model_params_tt.txt` holds nominal values at typical, with placeholder OTA gains and bandwidths.

| Name | Meaning |
|---|---|
| corner, vdd, temp, vio | corner name, battery voltage, temperature, stream rail |
| ota1_gain to ota3_gain, ota1_gbw_hz to ota3_gbw_hz | each OTA's DC gain and unity-gain frequency in its own integrator network |
| int1_in_hz, int1_fb_hz | 1/(2π R_in C1) and 1/(2π R_fb C1) |
| int2_hz, int3_hz, int2_zero_hz, int3_zero_hz | 1/(2π R C) and 1/(2π R_z C) of int2 and int3 |
| comparator_delay_s, comparator_hysteresis_v | delay at 20 mV overdrive, full hysteresis width |
| driver_delay_s, dead_time_s | driver input to outgoing gate, outgoing to incoming gate, means over the four edge kinds |
| ron_p_ohm, ron_n_ohm | on-resistance of one leg's PMOS and NMOS |

`scripts/model.tcl` builds the model in a folder, runs it and returns its figures. From the command line:

    tclsh scripts/model.tcl psrr PARAMS FOLDER FREQ DUTY RIPPLE    # psrr_db, ripple amplitude in V
    tclsh scripts/model.tcl thdn PARAMS FOLDER TONE_HZ POWER_W     # thdn_pct, 20 Hz to 20 kHz
    tclsh scripts/model.tcl pout PARAMS FOLDER TONE_HZ             # pout_mw at 1% THD+N

Ripple rejection is the pin ripple over the differential load ripple, by Fourier over whole ripple periods after 250 µs of settling. THD+N scales the modulation depth until the tone's power is within 0.3% of its target, then measures ten tone periods. The output power at 1% THD+N bisects the depth over four tone periods. Each exits non-zero when the model fails to build or run, or writes a short or garbled record. `make model-sweeps` writes THD+N and efficiency against output power at 1 kHz, and ripple rejection against ripple frequency and duty, under `build/model_sweeps/` (set `MODEL_PARAMS` for another parameter file). `make model-step-check` runs every figure at its step and at half of it (Model step check, under `doc/notes`).

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Magic, Tcl, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.

Set up and run the whole loop at typical with its figures (tone, ripple rejection and idle current):

    apt-get install -y tcl make patch && make tt

On a fresh clone of commit 54b5c63 (2026-12-23, empty HOME) `make tt` took 23.8 minutes of wall time and 57 CPU minutes. Its three runs reached their ends and printed the figures of that commit's CI run (8.9433 dB, 88.159%, 61.342 dB, 1.1876 mA; the ripple and idle figures have changed since with the inductor start current and the shorter idle record, and `make tt` was not run again), but `make tt` exits with an error until the model is built, because the psrr testbench's post runs the model beside its transistor figure and stops when `scripts/model.tcl` is missing (`model_match` on `signoff/pending`).

Run the tests of the project's own measurements:

    make test

`bash .ci/run` does both, then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. One bench at one corner is `signoff sim signoff/celda.toml BENCH --corner tt`. `make build` draws celda_int1 into `build/gds/` and writes its extraction, with parallel fingers merged, into `build/extracted/`. Longer runs are make targets outside CI: `make crossings` runs `signoff run` on `sweeps/crossings.toml`, which judges every row at the locked corners and at five crossing corners, the low-VIO case included (Corner crossings, under `doc/`), `make compare` runs the whole-loop records against long ones at tt and ss_hot (Short and long whole-loop records, under `doc/`), `make psrr-mismatch` runs the psrr bench at ss_hot under five mismatch samples, `make variations` runs it at other ripple frequencies and duties, and `make clipping` runs the clipping-recovery run at ss_cold (Whole-loop runs outside CI, under `doc/`). `make plot` redraws `doc/celda_int1_layout.png` from the layout; it needs `xvfb-run` (Debian package xvfb) and ImageMagick.

## Measurements

The testbenches write their waveforms with `wrdata`, and Tcl scripts under `scripts/` turn them into figures. `scripts/measure.tcl` holds the Fourier projection, a least-squares fit of one tone with its own DC term (for the tone's half period), THD, time-weighted mean and rms, the peak magnitude in a window, threshold crossings, the bridge's edges per stream period counted between the stream's own edges, and A-weighting. The ripple benches measure one ripple period from 50 to 150 µs, after the loop has settled from its held operating point, and also print int1's output swing and the error between its virtual grounds. The ota bench sweeps a sink at int1's output to find the current that it can source. `scripts/loopgain.tcl` finds the loop's unity-gain crossing from injected tones, `scripts/deadtime.tcl` times the bridge gates, `scripts/trim_search.tcl` runs the binary trim search, and `scripts/thdn.tcl` takes THD+N over a band from a record of whole tone periods. Each has tests under `tests/`, run by `make test`.

## Documents

- `doc/design_review.rst`: the plan's review findings and the run that covers each.
- `doc/notes/`: each design failure met so far, with its cause and fix.
- `doc/crossings.rst`: every row at the corner crossings.
- `doc/whole_loop_runs.rst`: the whole loop at other ripple frequencies and duties, and its recovery from clipping.
- `doc/record_comparison.rst`: the short whole-loop records against long ones.
- `doc/celda_int1_layout.png`: the drawn first integrator, written by `layout/plot_int1.tcl`.
- `signoff/pending`: every row, cell and fault not yet met or built.
