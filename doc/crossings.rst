Corner crossings
================

The four locked corners pair slow transistors with low supply and fast transistors with high supply. The specification's ranges (3.0 to 3.6 V, −20 to 85 °C, slow and fast transistors, wcs and bcs passives) also allow the crossings below, and each block's shortest testbench is run once at each of them, outside CI. VIO stays at 1.2 V at every crossing, as in the locked corners.

- ``ss_cold_3v6``: slow transistors at 3.6 V and −20 °C with wcs passives (res, cap and hbt)
- ``ff_hot_3v0``: fast transistors at 3.0 V and 85 °C with bcs passives
- ``tt_wcs``: typical transistors at 3.3 V and 27 °C with wcs passives
- ``tt_bcs``: typical transistors at 3.3 V and 27 °C with bcs passives

The whole-loop ripple testbench (``psrr``) runs once more at ff_cold with VIO at 1.14 V, the low end of the VIO range that the datasheet states (``ff_cold_vio_1v14``). A lower VIO lowers the boundary G·VIO above which the bridge out-drives the stream, and ff_cold has the highest supply, so this case shows whether the comparator's hysteresis still holds two bridge edges per stream period at the ripple crest.

Running the crossings
---------------------

Run ``make crossings``. It draws and extracts int1 first, as ``make build`` does, and then ``scripts/crossings.tcl`` writes ``build/crossings/celda_crossings.toml`` and runs each testbench through ``signoff sim``. That configuration copies the ``[spice]``, ``[library]``, ``[[cell]]`` and ``[[bench]]`` tables of ``signoff/celda.toml`` at run time, so it simulates exactly what the project simulates, int1's extraction included. It adds its own four corners and no rows. The low-VIO case runs on ``signoff/celda.toml`` itself with ``--corner ff_cold --at vio=1.14``.

The block testbenches run one after another on one core while the ripple run takes a second one, so the script never has more than two simulations running. You can rerun some cases by name (``tclsh scripts/crossings.tcl comparator ota``) and rebuild the table from the results on disk with ``tclsh scripts/crossings.tcl --table-only``. The table and every printed figure go to ``build/crossings/table.rst`` and ``build/crossings/values.csv``. Each case keeps the output of ``signoff sim`` in ``sim.log``, its command, run name, source state and wall time in ``run.txt``, and the simulation folders in ``out/``. The script exits non-zero when a run fails, a figure is missing or a figure misses a row.

A figure is judged against every row of the specification and of the project that names it, except stretch rows and rows narrowed to named corners. Rows with samples are applied to the nominal run too. Where no row holds a figure, the table gives the block target of the architecture and marks it as a target.

Results
-------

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
