# CELDA

CELDA is a closed-loop class-D earpiece driver for hearing-aid and earbud chips in IHP SG13G2. It takes the chip's 1.2 V differential PWM audio stream at a 400 kHz carrier and drives a bridge-tied 16 Ω receiver from a 3.0 to 3.6 V battery. The stream and both bridge outputs are summed through resistors at the virtual grounds of the first of three cascaded integrators, so the gain is set by a resistor ratio and by the stream rail VIO, and battery ripple is suppressed by the loop gain. The later two integrators each carry a series-RC zero at 55 kHz. A continuous-time comparator closes the loop through two tapered gate drivers with NOR dead time and the H-bridge.

```
 INP,INN ─R_in─┐                        ┌─ int2 ─ int3 ─ comparator ─┬─ driver A ─ leg A ─ OUTA ─ L,C ─┐
 (1.2 V PWM)   ├─ int1 (OTA, 18 pF) ────┘  (series-RC zeros)          └─ driver B ─ leg B ─ OUTB ─ L,C ─┤ 16 Ω
 OUTA,OUTB ─R_fb┤        ▲ hold                                            ▲ enable                     │
 trim DAC ─────┘        └──────────── stream watchdog (INP, INN) ─────────┘                             ┘
 EN,CLK,RST_N ─ sequencer ─ bias_en ─ bias generator (every block), drive_en ─ stream watchdog
```

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, rppd and cap_cmim under `cells/`. The loop gain G is 3.0, and the loop filter is scaled for dynamic range, so the first integrator's OTA never slews. The comparator has 99 to 130 mV of hysteresis for the ripple crest at ff_cold and real capacitance on its latch, so ngspice follows every regeneration. Schottky clamps catch the bridge outputs beyond the rails in the dead time. The first integrator is drawn in Magic and simulated from its extraction, and every whole-loop run reaches its end at every corner (Results). A timed real-number SystemVerilog model under `model/`, with its block parameters extracted from the transistors at each corner, gives THD+N, output power and ripple rejection at 1 kHz, and tracks the transistors' ripple rejection at 10 kHz (Real-number model). The offset is trimmed as a tester would, on the whole loop (Production trim). A SystemVerilog sequencer powers the amplifier up and down from EN, releasing the bridge only after the bias has settled, and a clock-free stream watchdog mutes the bridge and holds the three integrators when either stream line stops. The datasheet (`doc/datasheet.rst`) gives every figure with its corner, view and run.

## Results

The figures below come from the CI run on commit 7fd11aa (started 2026-12-24, a clean clone with an empty HOME, eight cores with nothing else running), which took 44.6 minutes of wall time and 306.6 CPU minutes and ended SIGNOFF PASS for both configurations. Every figure equals that of the CI run on commit 06a5014, which the datasheet names. The datasheet (`doc/datasheet.rst`) gives every row at every corner.

| Row | Limit | Netlist | tt | ss_hot | ss_cold | ff_cold | Testbench |
|---|---|---|---|---|---|---|---|
| psrr_10k | ≥ 55 dB | int1 extracted | 61.82 | 57.51 | 58.02 | 66.15 | psrr |
| psrr_10k_ff_hot_3v0 (own) | ≥ 55 dB | int1 extracted |  |  |  | 63.99 at 3.0 V, 85 °C | psrr_crossing |
| efficiency | ≥ 80% | int1 extracted | 88.18 | 86.20 | 88.19 | 89.12 | tone |
| dead_time_min | ≥ 1 ns | schematic | 2.25 | 3.26 | 2.53 | 1.6 | deadtime |
| dead_time_max | ≤ 5 ns | schematic | 2.49 | 3.8 | 3 | 1.72 | deadtime |
| offset_trimmed | ±2 mV, 30 samples | int1 extracted | -0.723 to 0.77 |  |  |  | trim |
| idle_current | ≤ 2 mA | int1 extracted | 1.19 |  |  |  | idle |
| thdn_1k | ≤ 0.1% | model | 0.0015 | 0.0022 | 0.0019 | 0.0011 | model |
| pout_1pct | ≥ 160 mW at 3.0 V | model |  | 216.9 |  |  | model |
| model_match | ±3 dB | model against int1 extracted | 2.23 | 0.296 | 0.505 | 2.90 | psrr |
| function | 7.2 to 9.2 dB | int1 extracted | 8.94 | 8.94 | 8.94 | 8.94 | tone |
| loop_pm | ≥ 30° | int1 extracted | 43.95 | 49.23 | 48.72 | 36.15 | loop |
| ota_pm | ≥ 45° | int1 extracted | 57.32 | 60.65 | 60.38 | 53.46 | ota |
| bias_startup | ≤ 20 µs | schematic | 1.12 | 1.63 | 1.34 | 0.794 | startup |
| trim_step | ≤ 1.6 mV | int1 extracted | 1.58 | 1.58 | 1.58 | 1.59 | trim |
| logic_bench | 0 failures | RTL on the model | 0 |  |  |  | logic |
| logic_reset | 0 unknowns | RTL, Icarus | 0 |  |  |  | logic |
| logic_slack_slow | ≥ 0 ns | routed layout | 0.604 |  |  |  | flow |
| logic_slack_fast | ≥ 0 ns | routed layout | 0.108 |  |  |  | flow |
| logic_routed | 0 violations | routed layout | 0 |  |  |  | flow |
| wakeup_edges (own) | 2.0 | int1 extracted, sequencer in d_cosim | 2 | 2 | 2 | 2 | wakeup |
| stream_loss_mute (own) | ≤ 10 µs | int1 extracted | 6.51 |  |  | 5.17 | stream_loss_inp |
| watchdog_mute_inp (own) | 4 to 10 µs | schematic | 6.51 | 8.14 | 7.84 | 5.17 | watchdog |
| duty_ends_mutes (own) | 0 at 2% and 98% | int1 extracted | 0 to 0 |  |  |  | duty_ends |
| int1_swing (own) | ≤ 0.8 V | int1 extracted | 0.674 | 0.677 | 0.649 | 0.637 | psrr |

Whole-loop testbenches integrate by the trapezoidal rule with KLU at a 2 ns maximum step and reltol 1e-4, and block testbenches use Gear. Int1 is simulated from the project's extraction of its layout (capacitance only, parallel fingers merged) in every testbench that holds it, and every other block from its schematic with estimated wire loads. The model rows use block parameters extracted at the corner from those same netlists (Block parameters of the model). A row with samples ran fixed-seed mismatch samples at typical, and its column gives the range. A row marked open or missed is on `signoff/pending`.

The planted faults are caught: no start-up device fails bias_startup, dead-time sensing before the final stage fails dead_time_min, int2's zero resistors at a tenth of their length fail thdn_1k on the model, and a sequencer that releases the drivers after 16 clock periods fails logic_bench. The drawn int1 has its own configuration, `signoff/celda_int1.toml`, which ended SIGNOFF PASS in the same run (zero DRC errors in the kit's KLayout deck, an LVS match, ota_pm on the extraction at every corner, 72.93° worst at ff_cold); its planted layout fault is caught by LVS. The cell measures 361 × 571 µm (`doc/celda_int1_layout.png`).

Outside CI, the production trim left all 30 mismatch samples within −0.55 to +0.82 mV, each at the servo trim bench's code (Production trim, on the int1 drawn before its hold switches), the whole loop started at 2 to 98% duty at every locked corner and crossing with the watchdog in the core and never muted (Whole-loop starts), eight mismatch samples of the ripple run at ss_hot gave 56.73 to 57.89 dB (Ripple rejection under mismatch note), every row was judged at five corner crossings, where int1's swing missed its budget at two, the ripple run at ff with 3.0 V gave 63.99 dB at 85 °C and 64.66 dB at −20 °C (Corner crossings), and the model's sweeps of THD+N, efficiency and ripple rejection are in the Real-number model document.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Magic, Verilator 5, Tcl and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.

Set up and run the whole loop at typical with its figures (tone, ripple rejection with the model beside it, and idle current):

    apt-get install -y tcl make patch && make tt

Run the tests of the project's own measurements:

    make test

`bash .ci/run` runs both, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. One testbench at one corner is `signoff sim signoff/celda.toml BENCH --corner tt`. The longer runs outside CI are make targets (Measurements and runs).

## Blocks

| Subcircuit | File | Contents |
|---|---|---|
| celda_ota | cells/celda_ota.spice | fully differential two-stage OTA, PMOS inputs, RC Miller compensation with a 7.5 k nulling resistor, resistive CM sensing, an output stage of eight bias units, 225 µA at tt |
| celda_int1 | cells/celda_int1.spice, layout/celda_int1.tcl | OTA, R_in = 45.8 k and R_fb = 137.5 k from one 22.9 k unit (2 and 6) of two 4 × 176.5 µm rppd segments, 18 pF per side as sixteen 27.37 µm cmim units in common centroid, hold switches, trim DAC; drawn in Magic, 361 × 571 µm, with the virtual grounds labelled |
| celda_int2, celda_int3 | cells/celda_int2.spice, cells/celda_int3.spice | OTA, 48.05 k and 96.13 k, 50 pF with 58 k zero resistor, output clamps, hold switches |
| celda_trim_dac | cells/celda_trim_dac.spice | 32-tap rppd string and binary-tree mux, generated by scripts/trim_dac_netlist.tcl |
| celda_comparator | cells/celda_comparator.spice | PMOS pair with cross-coupled NMOS load (1.9 times the diode, 99 to 130 mV of hysteresis), 20 fF of cmim on each latch and mirror node, buffered to the rail |
| celda_gate_driver | cells/celda_gate_driver.spice | enable level shift, NOR dead time sensing the power gates, tapered chains |
| celda_hbridge | cells/celda_hbridge.spice | two legs, 12 mm PMOS over 6.4 mm NMOS, two instances per switch, six schottky_nbl1 arrays of 10 by 10 from each output to each rail |
| celda_bias | cells/celda_bias.spice | beta multiplier with start-up and power-down, five 10 µA outputs |
| celda_watchdog | cells/celda_watchdog.spice | four RC timers (one per level of each stream line) with detectors, the drivers' enable, and a level shift to AVDD for the integrators' hold |
| celda_core | cells/celda_core.spice | the whole amplifier, its bias and drive enables driven statically by the analog testbenches |
| celda_seq | logic/celda_seq.sv, cells/celda_seq.spice | power-up sequencer on the kit's 1.2 V cells, EN synchroniser and a 64-period release count; in ngspice through d_cosim |
| celda | cells/celda.spice | the IP's top level: celda_seq and celda_core |
| celda_model | model/*.sv | timed real-number SystemVerilog model of the whole amplifier, one module a block, read by `scripts/model.tcl` |

## Pins

| Pin | Domain | Function |
|---|---|---|
| PVDD, PGND | 3.0 to 3.6 V | H-bridge and gate drivers |
| AVDD, AGND | 3.0 to 3.6 V | loop filter, comparator, bias and trim DAC, tied to PVDD and PGND at the battery |
| VIO | 1.2 V | stream rail, gain and trim reference, loop-filter common mode |
| INP, INN | VIO logic | complementary PWM stream at 400 kHz, duty 2 to 98%, 50% is silence |
| OUTA, OUTB | PVDD | bridge outputs to the LC filter |
| T0 to T4 | VIO logic | offset trim code k = 0 to 31, T0 is the LSB |
| EN | VIO logic | enable, asynchronous; high powers the amplifier up, low mutes it and powers it down |
| CLK | VIO logic | 12.288 MHz sequencer clock |
| RST_N | VIO logic | asynchronous reset of the sequencer, active low |

The kit rates HV devices to 3.3 V at the lengths used here. In the dead time the inductor current flows through the Schottky rail clamps, which hold each bridge output within about 0.7 V of its rail at 150 mW in steady operation (own row `bridge_overshoot`), and further while the filter's common mode rings after a start or at higher load current. An off bridge switch therefore sees the rail plus this excursion, up to 4.262 V drain to source at ff_cold in the tone testbench (`bridge_vds_max_v`), and operation above 3.3 V across any bridge device is a reliability exception of this design. Their leakage adds about 0.16 mA to the idle current at tt (Bridge transient stopped at the first dead time, under `doc/notes`).

## Documents

- `doc/datasheet.rst`: the datasheet, with every row at each corner, the operating conditions, the trim, the start-up and stream-loss sequence and the main curves.
- `doc/sequencer.rst`: the sequencer, its testbenches and its OpenROAD flow.
- `doc/watchdog.rst`: the stream watchdog and its block testbench.
- `doc/model.rst`: the real-number model, its figures at the locked corners, its sweeps and its error against the transistors.
- `doc/block_parameters.rst`: how the model's block parameters are extracted at a corner, with their values.
- `doc/production_trim.rst`: the production trim on the whole loop, its read timing and its 30-sample spread.
- `doc/whole_loop_starts.rst`: the whole-loop start at 2 to 98% duty at every corner.
- `doc/crossings.rst`: every row at the corner crossings.
- `doc/whole_loop_runs.rst`: the whole loop at other ripple frequencies and duties, and its recovery from clipping.
- `doc/record_comparison.rst`: the short whole-loop records against long ones.
- `doc/measurements.rst`: the project's measurements and the make targets outside CI.
- `doc/design_review.rst`: the plan's review findings and the run that covers each.
- `doc/notes/`: each design failure met so far, with its cause and fix. The history of CI runs, their wall and CPU time and the cost levers tried are in the Whole-loop cost note (`doc/notes/whole_loop_cost.rst`).
- `doc/celda_int1_layout.png`: the drawn first integrator, written by `layout/plot_int1.tcl`.
- `signoff/pending`: every row, cell and fault not yet met or built.
