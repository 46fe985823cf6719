Corner crossings
================

The four locked corners pair slow transistors with low supply and fast transistors with high supply. The specification's ranges (3.0 to 3.6 V, −20 to 85 °C, slow and fast transistors, wcs and bcs passives) also allow the crossings below. ``make crossings`` has signoff judge the project's rows at each of them, outside CI. VIO stays at 1.2 V at every crossing, as in the locked corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Passives (res, cap, hbt)
     - VIO
   * - ``ss_cold_3v6``
     - ss
     - 3.6 V
     - −20 °C
     - wcs
     - 1.2 V
   * - ``ff_hot_3v0``
     - ff
     - 3.0 V
     - 85 °C
     - bcs
     - 1.2 V
   * - ``tt_wcs``
     - tt
     - 3.3 V
     - 27 °C
     - wcs
     - 1.2 V
   * - ``tt_bcs``
     - tt
     - 3.3 V
     - 27 °C
     - bcs
     - 1.2 V
   * - ``ff_cold_vio_1v14``
     - ff
     - 3.6 V
     - −20 °C
     - bcs
     - 1.14 V

``ff_cold_vio_1v14`` is ff_cold with VIO at 1.14 V, the low end of the VIO range. A lower VIO lowers the boundary G·VIO above which the bridge out-drives the stream, and ff_cold has the highest supply, so this corner shows whether the comparator's hysteresis still holds two bridge edges per stream period at the ripple crest. It is an ordinary corner, so it is judged against the same rows as the four crossings (listed below). The rows it is there for are psrr_10k and psrr_edges on the psrr testbench. tone_edges and function on the tone testbench bear on it too, since the closed-loop gain falls with VIO.

Running the crossings
---------------------

Run ``make crossings``. It builds int1's layout and extraction as ``make build`` does and then runs::

    signoff run sweeps/crossings.toml --only spec -j 2 --out build/crossings

``sweeps/crossings.toml`` includes ``signoff/celda.toml``, so it simulates exactly what the project simulates (benches, cells, int1's extraction and rows). It adds the five corners above and one stretch row for each block target (Block targets, below). It lives outside ``signoff/`` because CI runs every configuration there. Set ``CROSSINGS_JOBS`` to use another number of cores (``make crossings CROSSINGS_JOBS=4``).

Included configurations add up and none can override another, so the four locked corners stay in the run and every row is judged at nine corners. ``--only`` selects checks and groups (``spec``, ``faults``, ``lock`` and the others), not corners or rows, and no documented option of ``signoff run`` selects corners. The run therefore repeats the spec simulations of CI at the locked corners. ``--only spec`` leaves out the planted faults, which would rerun their rows at all nine corners, and the lock check.

Each row runs at the corners below. Rows with samples run their mismatch samples at the corner named tt alone, not at ``tt_wcs`` or ``tt_bcs``, and rows narrowed to named corners run only there, so neither kind adds anything at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Rows
     - Corners
   * - psrr_10k, psrr_edges, efficiency, function, tone_edges, bridge_overshoot, loop_pm, dead_time_min, dead_time_max, ota_pm, ota_cm_pm, bias_startup, trim_span_neg, trim_span_pos, trim_step, segment_phase, thdn_1k, model_match, the stretch row psrr_1k, the project's own rows without samples and the block target rows
     - all nine
   * - offset_trimmed, trim_monotonic, trim_step_mismatch, trim_span_neg_mismatch, trim_span_pos_mismatch, ota_psrr, int1_battery_rejection, mismatch_edges, mismatch_offset and the stretch row offset_pretrim (samples)
     - tt
   * - idle_current, function_tt, quiet_load_10k, the logic rows and the stretch row noise_a
     - tt
   * - pout_1pct
     - ss_hot

Every whole-loop run (tone, psrr, loop) must reach the end of its record at every corner. A run that ngspice stops gives no figure, and its rows fail at that corner.

Reading the results
~~~~~~~~~~~~~~~~~~~

The last line is SIGNOFF PARTIAL (exit 0) when every row holds at every corner, because ``--only`` leaves checks out, so the run is never a sign-off. Otherwise it is SIGNOFF FAIL (exit 1). The items of ``signoff/pending`` are keyed by the name celda and do not apply here, since this configuration's name is crossings. A known miss at a locked corner and a row whose testbench is not built yet (model, logic, flow) therefore fail this run as well, and the verdict alone does not tell you about the crossings.

Read each row at each corner in ``build/crossings/spec/values.csv`` (columns row, where, value, unit and netlist). ``build/crossings/spec/table.md`` gives each row's worst figure over all nine corners, ``build/crossings/report.json`` holds the items, and each run keeps its deck and log under ``build/crossings/spec/BENCH/CORNER/``.

To look at one crossing while you work, ``signoff sim`` prints the figures and row verdicts at the corners that you name, for example ``signoff sim sweeps/crossings.toml ota comparator --corner tt_wcs``. That is not a sign-off, and there rows with samples run at the named corner.

Block targets
~~~~~~~~~~~~~

The architecture sets these block targets, which are not rows of the specification. The testbenches print them, and ``sweeps/crossings.toml`` holds each as a stretch row, which signoff prints as met or missed and which gates nothing, except the comparator's hysteresis and delay, which ``signoff/celda.toml`` holds itself (a binding own row and a stretch row). No binding row uses the bridge testbench, and ``signoff run`` skips a testbench that no row uses, so its target row is what makes it run. A target row whose run gave no figure appears only as a note and as "not measured (stretch)" in the table.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - Target
     - Row
   * - ``ota``
     - ``gain_db``
     - at least 70 dB
     - ota_gain_target
   * - ``ota``
     - ``gbw_mhz``
     - at least 30 MHz
     - ota_gbw_target
   * - ``ota``
     - ``idd_ua``
     - at most 150 µA
     - ota_current_target
   * - ``comparator``
     - ``hysteresis_mv``
     - at least 94 mV
     - comparator_hysteresis (own row of the project, binding)
   * - ``comparator``
     - ``delay_ns``
     - at most 15 ns
     - comparator_delay (stretch row of the project)
   * - ``comparator``
     - ``idd_ua``
     - at most 80 µA
     - comparator_current_target
   * - ``bridge``
     - ``ron_ohm``
     - at most 1.4 Ω
     - bridge_resistance_target

Cost
~~~~

A full run holds 158 simulations: ten testbenches at nine corners (ota, comparator, bridge, deadtime, startup, trim, segments, tone, psrr and loop), idle, quiet and noise at tt, and 65 mismatch samples at tt (30 of trim, 30 of ota_supply, 5 of mismatch). The 34 whole-loop runs dominate. At about 5 CPU-s per µs of record (tone at tt took 626 CPU-s for 125 µs, Whole-loop time step, under ``doc/notes``) they are estimated as follows. This estimate was not checked by a full run.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Record
     - CPU per run
     - Runs
     - CPU
   * - tone
     - 125 µs
     - 625 s
     - 9
     - 5625 s
   * - psrr
     - 150 µs
     - 750 s
     - 9
     - 6750 s
   * - loop
     - 75 µs
     - 375 s
     - 9
     - 3375 s
   * - quiet
     - 150 µs
     - 750 s
     - 1
     - 750 s
   * - idle
     - 75 µs
     - 375 s
     - 1
     - 375 s
   * - mismatch
     - 65 µs
     - 325 s
     - 5
     - 1625 s

That is 18500 CPU-s, of which 8750 CPU-s fall at the five added corners and 9750 CPU-s repeat the runs of CI. The block testbenches add about 1500 CPU-s (the seven of them took 173 CPU-s at ``tt_wcs`` on the schematic, trim's 30 samples included). The whole run needs about 20000 CPU-s, 5.6 CPU-hours, or about 2.8 hours on two cores.

Results
-------

The table and the text below come from the retired script ``scripts/crossings.tcl`` on commit 5f753b3 and are to be replaced by the next ``make crossings`` run.

Run 20261222-0336 is ``make crossings`` on commit 5f753b3, with ``scripts/crossings.tcl`` as the only changed source file. "int1 extracted" means that the testbench held the project's merged extraction of the drawn int1, and "schematic" that it held schematics only.

.. list-table::
   :header-rows: 1
   :widths: 10 12 16 14 14 14 14 20

   * - Bench
     - Figure
     - Limit
     - ``ss_cold_3v6``
     - ``ff_hot_3v0``
     - ``tt_wcs``
     - ``tt_bcs``
     - ``ff_cold_vio_1v14``
   * - ``ota``
     - ``pm_deg``
     - at least 45 (ota_pm)
     - 59.04 int1 extracted, run 20261222-0336
     - 50.66 int1 extracted, run 20261222-0336
     - 58.47 int1 extracted, run 20261222-0336
     - 51.43 int1 extracted, run 20261222-0336
     - not run
   * - ``ota``
     - ``cm_pm_deg``
     - at least 45 (ota_cm_pm)
     - 74.69 int1 extracted, run 20261222-0336
     - 59.25 int1 extracted, run 20261222-0336
     - 73.04 int1 extracted, run 20261222-0336
     - 60.92 int1 extracted, run 20261222-0336
     - not run
   * - ``ota``
     - ``gain_db``
     - at least 70 (target)
     - 75.88 int1 extracted, run 20261222-0336
     - 72.25 int1 extracted, run 20261222-0336
     - 74.83 int1 extracted, run 20261222-0336
     - 73.71 int1 extracted, run 20261222-0336
     - not run
   * - ``ota``
     - ``gbw_mhz``
     - at least 30 (target)
     - 46.59 int1 extracted, run 20261222-0336
     - 45.65 int1 extracted, run 20261222-0336
     - 42.42 int1 extracted, run 20261222-0336
     - 51.24 int1 extracted, run 20261222-0336
     - not run
   * - ``ota``
     - ``idd_ua``
     - at most 150 (target)
     - 143.5 int1 extracted, run 20261222-0336
     - 142.8 int1 extracted, run 20261222-0336
     - 143.1 int1 extracted, run 20261222-0336
     - 143.1 int1 extracted, run 20261222-0336
     - not run
   * - ``comparator``
     - ``hysteresis_mv``
     - at least 94 (target)
     - 102.6 schematic, run 20261222-0336
     - 121.9 schematic, run 20261222-0336
     - 111.8 schematic, run 20261222-0336
     - 111.7 schematic, run 20261222-0336
     - not run
   * - ``comparator``
     - ``offset_mv``
     - none
     - 0.1931 schematic, run 20261222-0336
     - 0.09705 schematic, run 20261222-0336
     - 0.1121 schematic, run 20261222-0336
     - 0.08361 schematic, run 20261222-0336
     - not run
   * - ``comparator``
     - ``delay_ns``
     - at most 15 (target)
     - 10.41 schematic, run 20261222-0336
     - 10.6 schematic, run 20261222-0336
     - 10.47 schematic, run 20261222-0336
     - 10.32 schematic, run 20261222-0336
     - not run
   * - ``comparator``
     - ``idd_ua``
     - at most 80 (target)
     - 64.12 schematic, run 20261222-0336
     - 63.72 schematic, run 20261222-0336
     - 63.95 schematic, run 20261222-0336
     - 63.94 schematic, run 20261222-0336
     - not run
   * - ``deadtime``
     - ``dead_min_ns``
     - at least 1 (dead_time_min)
     - 2.072 schematic, run 20261222-0336
     - 2.484 schematic, run 20261222-0336
     - 2.346 schematic, run 20261222-0336
     - 2.136 schematic, run 20261222-0336
     - not run
   * - ``deadtime``
     - ``dead_max_ns``
     - at most 5 (dead_time_max)
     - 2.457 schematic, run 20261222-0336
     - 2.697 schematic, run 20261222-0336
     - 2.591 schematic, run 20261222-0336
     - 2.353 schematic, run 20261222-0336
     - not run
   * - ``bridge``
     - ``ron_ohm``
     - at most 1.4 (target)
     - 0.8157 schematic, run 20261222-0336
     - 0.8574 schematic, run 20261222-0336
     - 0.784 schematic, run 20261222-0336
     - 0.784 schematic, run 20261222-0336
     - not run
   * - ``startup``
     - ``start_us``
     - at most 20 (bias_startup)
     - 1.1 schematic, run 20261222-0336
     - 1.178 schematic, run 20261222-0336
     - 1.274 schematic, run 20261222-0336
     - 1.016 schematic, run 20261222-0336
     - not run
   * - ``trim``
     - ``span_neg_mv``
     - at most -24 (trim_span_neg, trim_span_neg_mismatch)
     - -24.52 int1 extracted, run 20261222-0336
     - -24.48 int1 extracted, run 20261222-0336
     - -24.48 int1 extracted, run 20261222-0336
     - -24.52 int1 extracted, run 20261222-0336
     - not run
   * - ``trim``
     - ``span_pos_mv``
     - at least 24 (trim_span_pos, trim_span_pos_mismatch)
     - 24.42 int1 extracted, run 20261222-0336
     - 24.34 int1 extracted, run 20261222-0336
     - 24.34 int1 extracted, run 20261222-0336
     - 24.39 int1 extracted, run 20261222-0336
     - not run
   * - ``trim``
     - ``step_max_mv``
     - at most 1.6 (trim_step, trim_step_mismatch)
     - 1.585 int1 extracted, run 20261222-0336
     - 1.583 int1 extracted, run 20261222-0336
     - 1.583 int1 extracted, run 20261222-0336
     - 1.585 int1 extracted, run 20261222-0336
     - not run
   * - ``trim``
     - ``step_min_mv``
     - at least 0.05 (trim_monotonic)
     - 1.574 int1 extracted, run 20261222-0336
     - 1.565 int1 extracted, run 20261222-0336
     - 1.566 int1 extracted, run 20261222-0336
     - 1.569 int1 extracted, run 20261222-0336
     - not run
   * - ``trim``
     - ``offset_post_mv``
     - -2 to 2 (offset_trimmed)
     - 0.7902 int1 extracted, run 20261222-0336
     - 0.7898 int1 extracted, run 20261222-0336
     - 0.7884 int1 extracted, run 20261222-0336
     - 0.7919 int1 extracted, run 20261222-0336
     - not run
   * - ``psrr``
     - ``psrr_db``
     - at least 55 (psrr_10k)
     - not run
     - not run
     - not run
     - not run
     - FAILED, stops at the first time point with "timestep too small" at node ``supply`` (int1 extracted, run 20261222-0336)
   * - ``psrr``
     - ``edges_per_period``
     - 1.99 to 2.01 (psrr_edges)
     - not run
     - not run
     - not run
     - not run
     - FAILED, stops at the first time point with "timestep too small" at node ``supply`` (int1 extracted, run 20261222-0336). Probe 20261222-0337 gives 2.000 from 25 to 50 µs (int1 extracted)

Every block meets its rows and targets at all four crossings, so no crossing needs a row of its own.

The low-VIO ripple case did not run. The psrr testbench stops at its first time point at ff_cold, and it does so with VIO at 1.2 V as well, so the psrr_10k and psrr_edges rows cannot run at ff_cold either (see the note on the ripple run start at ff_cold). Probe 20261222-0337 is a copy of the deck that run 20261222-0336 wrote, with a 0.1 ns print step so that its first step is shorter. It ran to 57.6 µs at VIO = 1.14 V and then stopped with "timestep too small" at node ``supply``, the stop that the note on the whole-loop time step describes. From 25 to 50 µs, which holds the ripple crest (3.706 V at the supply pin), the bridge made exactly 2.000 edges per stream period. PSRR needs a whole ripple period and was not measured. Once the ripple testbench starts at ff_cold, ``tclsh scripts/crossings.tcl psrr_low_vio`` reruns that case alone and rebuilds the table.

Run times
---------

Each testbench ran its four crossings one after another on one core of a shared machine. In run 20261222-0336 the wall times were 75 s for ota, 141 s for comparator, 198 s for deadtime, 3 s for bridge, 25 s for startup and 55 s for trim. The low-VIO ripple run stopped after 17 s. Probe 20261222-0337 used 709 CPU seconds before it stopped.
