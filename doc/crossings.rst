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
   * - psrr_10k_ff_hot_3v0
     - ff_cold at 3.0 V and 85 °C, the same conditions as ``ff_hot_3v0``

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


That estimate used the whole-loop cost of an earlier machine. On the machine of the runs below (eight cores of an AMD EPYC at 2.0 GHz), the first 10 µs of the psrr deck at tt took 100 CPU-s alone and 153 CPU-s with eight other runs beside it, and a 150 µs psrr run took 40 to 45 CPU-minutes among 9 to 16 parallel runs, so a full ``make crossings`` there would take roughly twice the estimate, about 11 CPU-hours.

Results
-------

The run of 2026-12-23 did not use ``make crossings``: a ``make crossings`` started on commit 6ccc0be was stopped after half an hour, because it repeats CI's runs at the four locked corners, and each testbench was run at the five crossing corners alone instead, one ``signoff sim`` each, on the same configuration:

::

    signoff sim sweeps/crossings.toml BENCH --corner C --samples 0 --out build/xsim/BENCH.C

with ``--corner tt_wcs,tt_bcs,ss_cold_3v6,ff_hot_3v0,ff_cold_vio_1v14`` for the block testbenches. ``signoff sim`` prints each row's verdict at the named corners but is not a sign-off. The netlists are those of commit 6ccc0be: int1 extracted wherever a testbench holds it, everything else from its schematic. The ota, segments and comparator testbenches at ``ff_cold_vio_1v14`` come from the working tree that followed, in which their operating-point checks and the comparator's input common mode follow VIO instead of a fixed 1.2 V (the first ota and segments runs there stopped at those checks, with the common modes at 1.140 V, where VIO put them); at the other corners VIO is 1.2 V and the change alters nothing. Mismatch samples and the rows at tt or ss_hot alone were not run at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 11 11 11 11 12

   * - Testbench
     - Figure
     - Limit or target
     - ``ss_cold_3v6``
     - ``ff_hot_3v0``
     - ``tt_wcs``
     - ``tt_bcs``
     - ``ff_cold_vio_1v14``
   * - ``psrr``
     - ``psrr_db``
     - at least 55 (psrr_10k)
     - 59.29
     - 55.66
     - 58.45
     - 64.10
     - 65.55
   * - ``psrr``
     - ``edges_per_period``
     - 2.0 (psrr_edges)
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - ``psrr``
     - ``int1_swing_v``
     - at most 0.8 (int1_swing)
     - 0.498
     - **1.078**
     - 0.634
     - **0.905**
     - 0.529
   * - ``psrr``
     - ``int1_vg_10k_uv``
     - at most 20 (int1_vg_10k)
     - 0.78
     - 0.99
     - 0.61
     - 0.87
     - 0.54
   * - ``psrr``
     - ``int1_vg_mean_mv``
     - ±1 (int1_vg_mean)
     - 0.0015
     - 0.0046
     - 0.0027
     - 0.0027
     - 0.0009
   * - ``tone``
     - ``efficiency_pct``
     - at least 80 (efficiency)
     - 88.24
     - 87.22
     - 88.36
     - 87.91
     - 88.75
   * - ``tone``
     - ``gain_db``
     - 7.2 to 9.2 (function)
     - 8.943
     - 8.946
     - 8.943
     - 8.943
     - 8.943
   * - ``tone``
     - ``edges_per_period``
     - 2.0 (tone_edges)
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - ``tone``
     - ``bridge_overshoot_v``
     - at most 1.5 (bridge_overshoot)
     - 0.696
     - 0.649
     - 0.675
     - 0.675
     - 0.662
   * - ``loop``
     - ``pm_deg``
     - at least 30 (loop_pm)
     - 46.48
     - 41.72
     - 48.78
     - 38.93
     - 34.82
   * - ``loop``
     - ``crossover_khz``
     - none
     - 245.2
     - 216.3
     - 227.3
     - 242.9
     - 282.9
   * - ``ota``
     - ``pm_deg``
     - at least 45 (ota_pm)
     - 56.46
     - 49.61
     - 55.99
     - 49.75
     - 49.43
   * - ``ota``
     - ``cm_pm_deg``
     - at least 45 (ota_cm_pm)
     - 68.62
     - 61.51
     - 68.40
     - 61.80
     - 61.41
   * - ``ota``
     - ``int1_source_ratio``
     - at least 1.5 (int1_source)
     - 1.85
     - 2.80
     - 2.08
     - 2.38
     - 2.02
   * - ``ota``
     - ``gain_db``
     - at least 70 (target)
     - 78.51
     - 75.29
     - 77.58
     - 76.55
     - 77.20
   * - ``ota``
     - ``gbw_mhz``
     - at least 30 (target)
     - 47.03
     - 46.29
     - 42.85
     - 51.89
     - 59.58
   * - ``ota``
     - ``idd_ua``
     - at most 150 (target)
     - **175.8**
     - **302.2**
     - **190.7**
     - **266.4**
     - **231.0**
   * - ``comparator``
     - ``hysteresis_mv``
     - at least 94 (comparator_hysteresis)
     - 104.06
     - 122.92
     - 113.02
     - 112.91
     - 98.73
   * - ``comparator``
     - ``delay_ns``
     - at most 15 (stretch)
     - **15.50**
     - 14.72
     - **15.49**
     - 14.47
     - 13.27
   * - ``comparator``
     - ``idd_ua``
     - at most 80 (target)
     - 64.20
     - 63.77
     - 64.02
     - 64.00
     - 64.57
   * - ``deadtime``
     - ``dead_min_ns``
     - at least 1 (dead_time_min)
     - 2.117
     - 2.506
     - 2.357
     - 2.147
     - 1.598
   * - ``deadtime``
     - ``dead_max_ns``
     - at most 5 (dead_time_max)
     - 2.478
     - 2.723
     - 2.614
     - 2.375
     - 1.716
   * - ``bridge``
     - ``ron_ohm``
     - at most 1.4 (target)
     - 0.816
     - 0.859
     - 0.785
     - 0.785
     - 0.567
   * - ``startup``
     - ``start_us``
     - at most 20 (bias_startup)
     - 1.100
     - 1.178
     - 1.274
     - 1.016
     - 0.796
   * - ``trim``
     - ``span_neg_mv``
     - at most −24 (trim_span_neg)
     - −24.52
     - −24.48
     - −24.48
     - −24.52
     - **−23.33**
   * - ``trim``
     - ``span_pos_mv``
     - at least 24 (trim_span_pos)
     - 24.42
     - 24.34
     - 24.35
     - 24.39
     - **23.19**
   * - ``trim``
     - ``step_max_mv``
     - at most 1.6 (trim_step)
     - 1.585
     - 1.583
     - 1.583
     - 1.585
     - 1.508
   * - ``trim``
     - ``step_min_mv``
     - at least 0.05 (trim_monotonic)
     - 1.574
     - 1.565
     - 1.566
     - 1.569
     - 1.491
   * - ``segments``
     - ``phase_diff_deg``
     - at most 3 (segment_phase)
     - 0.154
     - 0.128
     - 0.155
     - 0.127
     - 0.126

Figures in bold miss their limit or target.

Ripple rejection at ff and 3.0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fast transistors with bcs passives at 3.0 V swing the loop filter furthest, because the stream outweighs the bridge at int1 by most at the low supply and bcs passives shorten every RC. The psrr testbench was run at both ends of the temperature range there, on commit 7fe6572 (int1 extracted, every other block from its schematic, 2026-12-24)::

    signoff sim signoff/celda.toml psrr --corner ff_cold --at vdd=3.0 --at temp=85
    signoff sim signoff/celda.toml psrr --corner ff_cold --at vdd=3.0 --at temp=-20

The hot case is ``ff_hot_3v0``. CI judges it in every run through own row ``psrr_10k_ff_hot_3v0``, which runs the psrr testbench (as bench ``psrr_crossing``) at ff_cold with ``vdd = 3.0`` and ``temp = 85``. The cold case is no corner of ``sweeps/crossings.toml`` and was run once.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit or budget
     - ff, 85 °C, 3.0 V, bcs
     - ff, −20 °C, 3.0 V, bcs
   * - ``psrr_db``
     - at least 55 (psrr_10k)
     - 63.99
     - 64.66
   * - ``edges_per_period``
     - 2.0 (psrr_edges)
     - 2.000
     - 2.000
   * - ``int1_swing_v``
     - at most 0.8 (int1_swing)
     - **0.955**
     - **0.930**
   * - ``int1_vg_10k_uv``
     - at most 20 (int1_vg_10k)
     - 0.39
     - 0.39
   * - ``int1_vg_mean_mv``
     - ±1 (int1_vg_mean)
     - 0.0020
     - 0.0025
   * - ``int2_network_v``
     - none
     - 0.595
     - 0.583
   * - ``psrr_gap_db``
     - ±3 (model_match)
     - 0.89
     - 1.27

Both cases meet psrr_10k. Int2's networks stay near 0.6 V, where its output clamps pass about 1 nA at ff and 85 °C, and int3's reach 0.42 V in the hot case. Int1's swing exceeds its 0.8 V budget in both, as at ``tt_bcs`` in the table above, while its virtual grounds show no slewing. The cause and the fix of int2's clamp current are in Int2's clamps at the fast, hot, low-supply crossing, under ``doc/notes``.

What the crossings show
~~~~~~~~~~~~~~~~~~~~~~~

Every whole-loop run reached the end of its record at every crossing, with two bridge edges per stream period. The low-VIO case reaches 65.55 dB with 2.000 edges, so the comparator's hysteresis (98.7 mV there) holds the edge count at the ripple crest with VIO at 1.14 V.

- Int1's differential swing passes its 0.8 V budget at ``ff_hot_3v0`` (1.078 V) and ``tt_bcs`` (0.905 V), the two crossings that pair bcs passives with a supply below 3.6 V, although its virtual grounds show no slewing there (under 1 µV at 10 kHz). With C1 at 18 pF it is 0.955 V at ``ff_hot_3v0`` (Ripple rejection at ff and 3.0 V, above). The cause and the size of C1 that would hold the budget are in Int1's swing at the bcs crossings, under ``doc/notes``, and the item is open on ``signoff/pending`` (``int1_swing_crossings``). The table's ripple rejection at ``ff_hot_3v0`` is that of commit 6ccc0be, and the present figure is in the section above.
- The trim DAC is referenced to VIO by design (Offset and trim in the architecture), so its step and spans scale with VIO: at 1.14 V the spans are −23.33 and +23.19 mV, 0.95 times those at 1.2 V. The trim rows hold at VIO = 1.2 V, where the locked corners put it, and the datasheet must state the trim span as a fraction of VIO. This is on ``signoff/pending`` as ``trim_span_low_vio``.
- The comparator's delay misses its 15 ns budget at ``ss_cold_3v6`` and ``tt_wcs`` as it does at ss_hot and ss_cold (stretch row ``comparator_delay`` on ``signoff/pending``), and the OTA draws more than its 150 µA target at every corner, since its output stage is budgeted in current (OTA current above target, under ``doc/notes``).
