Whole-loop starts
=================

Every whole-loop testbench starts from an operating point with the loop held at its working point (``benches/start.inc`` and ``benches/board.inc``). The battery, the filter capacitors and both bridge outputs are held where the receiver's DC puts them, with the receiver's current in the inductors. The loop filter's named nodes are held at VIO, and int3's outputs are held 0.2 V apart, so the comparator's latch starts decided. The sign of that split follows the receiver's DC: when the board holds OUTA above OUTB (duty above 50%), int3's outputs are split so that leg A starts high and leg B low, and otherwise leg A starts low. The bridge therefore starts in the state that the held outputs and the inductors' current imply, at every duty.

You can run the start at any duty with the ``starts`` testbench (``benches/starts.sp``), which is the ripple testbench cut to 10 µs, since a start is decided in its first microseconds. It prints how far the run reached and the bridge edges per stream period over its last 5 µs. ``make starts`` runs it at 2, 20, 80 and 98% duty at the four locked corners and the five crossings of ``sweeps/crossings.toml``.

Start table
-----------

The table below comes from ``make starts STARTS_JOBS=3`` on 2026-12-23 (commit 65a3192, int1 extracted, every other block from its schematic, 200 mV of ripple at 10 kHz). Every one of the 36 runs reached 10 µs, and no run log holds "timestep too small". The 36 runs took 45.6 CPU minutes. The figure is the count of bridge edges per stream period over 5 to 10 µs.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2%
     - 20%
     - 80%
     - 98%
   * - tt
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - ss_hot
     - 0.000
     - 2.000
     - 2.667
     - 0.000
   * - ss_cold
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - ff_cold
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - ss_cold_3v6
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - ff_hot_3v0
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - tt_wcs
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - tt_bcs
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - ff_cold_vio_1v14
     - 2.667
     - 2.000
     - 2.000
     - 2.667

At 2% and 98% duty the loop clips. The bridge cannot deliver G·VIO·(2d − 1) at the load there, so int1 reaches its limit and the comparator stops switching within the first microseconds, and no edge is counted. With VIO at 1.14 V the loop asks for 5% less and the bridge at 3.6 V still switches, with extra edges. At ss_hot and 80% duty the supply is 3.0 V and the ripple trough reaches 2.9 V, close to the end of the tracking range, and the last 5 µs hold extra edges. These records show only that the start holds. Tracking at the ends of the duty range is a matter of the datasheet's tracking range, not of the start.

The same testbench at 65% duty, the psrr and quiet condition, reached 10 µs with 2.000 edges per stream period at tt, ss_hot, ss_cold and ff_cold (``signoff sim sweeps/crossings.toml starts --corner tt,ss_hot,ss_cold,ff_cold --at duty=0.65``, same commit).

The earlier start, with int3's outputs split in one fixed direction whatever the receiver's DC, was run again with the same testbench at 98% duty (``signoff sim sweeps/crossings.toml starts --corner`` with the nine corners ``--at duty=0.98 --at start_side=1``, 2026-12-24, the netlists of commit 302b238; ``start_side=1`` sets the old direction). The run at ss_cold_3v6 stopped at its first time point, "Timestep too small; time = 3.00112e-11, timestep = 2.5e-21: trouble with node "decouple"", and the other eight reached 10 µs. The same corner and duty with the start that follows the receiver's DC reached 10 µs in the table above.

With the watchdog in the core
-----------------------------

The table below comes from ``make starts STARTS_JOBS=3`` on 2026-12-24 (commit 4672599, int1 extracted with its hold switches, the stream watchdog and the integrators' hold in the core, every other block from its schematic, 200 mV of ripple at 10 kHz). The watchdog's timers start just retriggered (``benches/start.inc``). Every one of the 36 runs reached 10 µs, no run log holds "timestep too small", and the watchdog muted in none of them (``mutes`` is 0 in every run). The 36 runs took 11.5 minutes of wall time, three side by side on a machine shared with other runs. The figure is again the count of bridge edges per stream period over 5 to 10 µs.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2%
     - 20%
     - 80%
     - 98%
   * - tt
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - ss_hot
     - 0.000
     - 2.000
     - 0.667
     - 0.000
   * - ss_cold
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - ff_cold
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - ss_cold_3v6
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - ff_hot_3v0
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - tt_wcs
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - tt_bcs
     - 0.000
     - 2.000
     - 2.000
     - 0.000
   * - ff_cold_vio_1v14
     - 1.333
     - 2.000
     - 2.000
     - 0.000

Before this run, the same table on commit 133f454 stopped at tt_wcs and 98% duty at its first time point ("timestep too small" at an inner node of int3's OTA). The start held OUTA at 3.38 V, above the 3.3 V supply, because the testbench set the receiver's DC from G·VIO·(2d − 1), which the bridge cannot deliver beyond the tracking range. The ripple testbench now limits the receiver's DC to 97% of the supply through the filter's divider, so every start lies inside the rails (Whole-loop start at high duty note). The same run then reached 10 µs at tt_wcs and tt at 2% and 98% duty, and the whole table above was run after that change.

At ss_hot and 80% duty the loop now gives 0.667 edges per stream period over 5 to 10 µs, where the earlier table gave 2.667. Both are clipped at the ripple trough (3.0 V less 0.1 V), which the model puts below 84% duty at 3.0 V with slow-hot parameters (Datasheet, Tracking range), so the count there depends on the ripple's phase in the short window.
