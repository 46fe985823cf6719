Stream watchdog
===============

The stream watchdog (``celda_watchdog`` in ``cells/celda_watchdog.spice``) mutes the bridge when the host's stream stops, and it needs no clock. Each stream line, INP and INN, has two RC timers, one for each level. A timer charges through its resistor while its line holds that level, and an NMOS switch empties its capacitor while the line holds the other level. A line that toggles therefore keeps both of its timers near zero, and a line that has had no edge for the timeout leaves one timer above its detector, an inverter with long devices whose threshold sits near 0.45 VIO. The line is then flagged as lost. ENABLE is ARM with neither line lost, so a lost line pulls ENABLE low, the drivers hold both legs low, and HOLD rises at the same time to hold the three integrators at their start state. The first edge on the lost line empties the expired timer within a few nanoseconds and releases both.

Because a level lasts exactly as long as the gap between two edges, the four timers together are a retriggerable one-shot on both edges of each line. A line stuck high or stuck low is caught, whatever the other line does.

Pins
----

Keep this pin order: ``.subckt celda_watchdog inp inn arm enable hold holdb vio avdd agnd``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - INP, INN
     - VIO logic
     - stream lines, one inverter gate each
   * - ARM
     - VIO logic
     - drive enable from the sequencer, high in operation
   * - ENABLE
     - VIO logic
     - ARM and no timeout, to the ``en`` input of both gate drivers
   * - HOLD, HOLDB
     - AVDD
     - HOLD is high while ENABLE is low, HOLDB is its complement, for the integrators' hold switches
   * - VIO
     - 1.2 V
     - supply of the timers and logic
   * - AVDD, AGND
     - 3.0 to 3.6 V
     - supply of the level shifter and the HOLD and HOLDB drivers

Timer
-----

Each timer is 1.31 MΩ of rppd (four segments 636 µm long and 0.5 µm wide) into 8.0 pF of cmim (73 by 73 µm). The timeout is RC·ln(VIO/(VIO − V_th)), about 0.61 RC, or 6.5 µs at typical. The detector's threshold tracks VIO, so the timeout does not depend on VIO to first order, and it moves by less than 3% over the corners because both devices are 2 µm long (see the detector threshold below). What moves the timeout is the RC product, which rises by about 21% with wcs passives and falls by about 19% with bcs passives. RC is set so that the timeout sits in the middle of the 4 to 10 µs window on a log scale, well above the 2.45 µs state of 2% and 98% duty, and ss_hot comes out at 8.1 µs and ff_cold at 5.2 µs.

The timers, detectors and logic are the kit's 1.2 V devices, whose gates see only VIO. The level shifter to AVDD is a cross-coupled pair of sg13_hv_pmos over sg13_hv_nmos pull-downs that VIO drives, and HOLD and HOLDB are driven by sg13_hv inverters at rated lengths.

Results
-------

The figures below come from ``signoff sim signoff/celda.toml watchdog --corner tt,ss_hot,ss_cold,ff_cold -j 3`` on 2026-12-24 at commit 130f95f, every block from its schematic with estimated wire loads. The last column is the same testbench at ff_cold with VIO at 1.14 V (``--corner ff_cold --at vio=1.14``, same commit and date).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_cold, VIO 1.14 V
   * - ``mute_inp_us``
     - 4 to 10 µs
     - 6.513
     - 8.138
     - 7.838
     - 5.174
     - 5.151
   * - ``mute_inn_us``
     - 4 to 10 µs
     - 6.519
     - 8.147
     - 7.845
     - 5.178
     - 5.155
   * - ``mutes_2pct``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``mutes_98pct``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``timer_peak_v``
     -
     - 0.246
     - 0.205
     - 0.209
     - 0.297
     - 0.282
   * - ``release_inp_ns``
     - ≤ 50 ns
     - 6.28
     - 7.70
     - 6.67
     - 5.24
     - 5.61
   * - ``release_inn_ns``
     - ≤ 50 ns
     - 6.37
     - 7.80
     - 6.77
     - 5.32
     - 5.71
   * - ``hold_lag_ns``
     - ≤ 50 ns
     - 2.14
     - 3.03
     - 2.30
     - 1.54
     - 1.69
   * - ``vio_run_ua``
     -
     - 1.96
     - 1.80
     - 1.82
     - 2.15
     - 2.04
   * - ``vio_muted_ua``
     -
     - 2.15
     - 2.20
     - 1.87
     - 2.22
     - 1.96
   * - ``avdd_run_na``
     -
     - 0.32
     - 0.32
     - 0.31
     - 0.34
     - 0.34

The same testbench ran at the crossings of ``sweeps/crossings.toml`` (``signoff sim sweeps/crossings.toml watchdog --corner ss_cold_3v6,ff_hot_3v0,tt_wcs,tt_bcs -j 2``, same commit and date, schematic), where every watchdog row is met:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6
     - ff_hot_3v0
     - tt_wcs
     - tt_bcs
   * - ``mute_inp_us``
     - 7.836
     - 5.517
     - 7.854
     - 5.298
   * - ``mute_inn_us``
     - 7.842
     - 5.524
     - 7.861
     - 5.304
   * - ``mutes_2pct``, ``mutes_98pct``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``timer_peak_v``
     - 0.209
     - 0.292
     - 0.207
     - 0.295
   * - ``release_inp_ns``, ``release_inn_ns``
     - 6.56, 6.67
     - 6.20, 6.28
     - 6.07, 6.15
     - 6.45, 6.54
   * - ``hold_lag_ns``
     - 2.21
     - 2.30
     - 2.20
     - 2.09

The figures mean:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``mute_inp_us``, ``mute_inn_us``
     - time from the stuck line's last edge to both bridge outputs below 0.70 V above PGND
   * - ``mutes_2pct``, ``mutes_98pct``
     - falls of ENABLE, or stretches of both outputs below 0.70 V longer than 200 ns, whichever count is larger, over 27.5 µs of stream
   * - ``timer_peak_v``
     - highest level of the four timers in the 2% and 98% runs, against a detector threshold of 0.54 to 0.56 V
   * - ``release_inp_ns``, ``release_inn_ns``
     - time from the stuck line's first returning edge to the first bridge output above 0.70 V
   * - ``hold_lag_ns``
     - largest time between ENABLE crossing VIO/2 and HOLD crossing AVDD/2, over both mutes and releases
   * - ``vio_run_ua``, ``vio_muted_ua``
     - mean VIO current of the watchdog over the four normal periods at 50% duty, and while muted with INN still running
   * - ``avdd_run_na``
     - mean AVDD current of the watchdog over the four normal periods

The detector threshold (0.541 to 0.556 V over the four corners) comes from a DC sweep of the detector inverter alone, run by hand outside the project, and is not printed by any testbench.

The watchdog draws about 2 µA from VIO while the stream runs, nearly all of it the charge that each edge empties from the timers, and less than 1 nA from AVDD, since the level shifter and the HOLD drivers draw no static current. ``vio_muted_ua`` is no lower because INN keeps running in that run.

Testbench
---------

``benches/watchdog.sp`` holds the watchdog with both gate drivers, the H-bridge, the LC filter and the 16 Ω receiver of the board, the battery behind 0.1 Ω and six transmission gates of sg13_hv devices on HOLD and HOLDB with 150 fF of wiring each. The stream is a 400 kHz PWM between 0 and VIO with 0.5 ns edges behind 200 Ω. The drivers' inputs follow INP 30 ns later at AVDD levels behind 1 kΩ, as the comparator would drive them. Four transients of 28 µs run in one deck, each from its own operating point:

.. list-table::
   :header-rows: 1

   * - Run
     - Stream
   * - INP stuck
     - four periods at 50% duty, INP high from 10.5 µs for 14 µs while INN keeps running, then the stream returns
   * - INN stuck
     - the same with INN low from 10.5 µs while INP keeps running
   * - 2% duty
     - 2% duty from 0.5 µs to the end
   * - 98% duty
     - 98% duty from 0.5 µs to the end

``scripts/watchdog_post.tcl`` finds each stuck line's longest stretch without an edge from the record itself, so the figures do not depend on the deck's timing parameters. A run that does not mute before the line returns prints the whole stretch as its mute time, and a bridge that does not switch after the return prints the rest of the record as its release time, so either fails its row. Its tests are in ``tests/test_watchdog.tcl``. The testbench takes 4.5 to 5 CPU minutes per corner.

Starting a run
--------------

A DC operating point has seen no edge, so the watchdog starts timed out. The timer of the level that each line holds sits at VIO, ENABLE is low, and the bridge stays muted until each line has had an edge. Every testbench that starts running must therefore hold the four timers at their just-retriggered level, zero. With the watchdog placed as ``xwatchdog`` inside ``xcore``, use::

    .ic v(xcore.xwatchdog.timer_inp_high)=0 v(xcore.xwatchdog.timer_inp_low)=0 v(xcore.xwatchdog.timer_inn_high)=0 v(xcore.xwatchdog.timer_inn_low)=0

The block testbench uses the same four nodes at ``xwatchdog``. The timer of the level that a line holds at t = 0 then charges from zero as if the line had just had an edge, and the other timer is held at zero by its switch.

Special cases
-------------

When ARM is low, ENABLE is low and HOLD is high whatever the stream does, and the timers keep running, so the watchdog adds no delay when ARM rises during a running stream. No testbench toggles ARM.

The level shifter is a latch that only VIO drives. Without VIO its state, and so HOLD, is not defined. HOLD is valid only once VIO is up.
