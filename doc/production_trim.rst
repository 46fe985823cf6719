Production trim
===============

A part is trimmed the way a tester trims it. The tester holds the stream at 50% duty, reads the differential DC between OUTA and OUTB through its own RC filter, and sets the trim pins T4 to T0 (T0 is the LSB) by a binary search. Code k shifts the output by (k − 15.5) steps of about 1.58 mV, rising with k. The trim is simulated on the whole loop, every block as transistors and int1 from its extraction, in one ngspice run per part, so the part keeps one mismatch draw and one operating point from the first read to the last.

Procedure
---------

The procedures are in ``scripts/production_trim.tcl``. The search and the read are separate, so the same search can drive a tester. The search takes a read command, a Tcl command prefix that is called with a code, sets it and returns the offset in mV.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Returns
   * - ``production::trim read``
     - a dictionary of ``offset_pre_mv``, ``code``, ``offset_post_mv`` and the reads by code
   * - ``production::search read ?known?``
     - the chosen code and the reads by code
   * - ``production::period_mean times values tstart tstop``
     - the time-weighted mean over whole 2.5 µs carrier periods
   * - ``production::read_window path tstart tstop``
     - the rows of an ngspice ``wrdata`` table that cover a window
   * - ``production::window_offset_mv record positive negative tstart tstop``
     - the differential mean of a window in mV

``production::trim`` reads code 16 first (the start read), then runs the successive approximation of the servo trim bench (``trim::search`` in ``scripts/trim_search.tcl``). It sets each bit from T4 down to T0, keeps the bit while the offset is at or below zero, then compares the result with the code above it and keeps the one nearer zero. A code that has been read once is not read again during the search, so the start read is also the first bit decision. The final read is a fresh read at the chosen code. A part needs six to eight reads. A read that fails, or returns anything but a number, stops the trim with an error. A part whose offset lies outside the span ends at code 0 or 31.

The pre-trim figure ``offset_pre_mv`` is the start read at code 16. The servo trim bench takes the mean of codes 15 and 16, which is about half a step (0.79 mV) lower.

The read
--------

The tester's filter is one RC section from each bridge output to ground, and the read is the difference of the two capacitor voltages.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - R from OUTA and from OUTB
     - 10 kΩ
   * - C to ground on each side
     - 100 pF
   * - Differential time constant
     - 1 µs

The filter takes off the edges, and the read then averages whole carrier periods. The mean is taken over the linear interpolant of the simulator's time points, so the uneven steps around each bridge edge carry their right weight, and a window that is not a whole number of periods is refused. Every read also counts the bridge edges against the stream's in its window, and fails unless there are exactly two per stream period.

Read timing
-----------

The first read waits 20 µs for the loop to start, as the mismatch testbench does. Every later read waits 5 µs after the code change and then averages 10 µs (four periods), as the settling record below shows. Every pause falls 0.6 µs after a rising stream edge, between the stream's breakpoints (Paused transient on a breakpoint note).

.. list-table::
   :header-rows: 1

   * - Read
     - Wait
     - Window
   * - Start read, code 16
     - 20.6 µs from the start
     - 10 µs
   * - Each later read
     - 5 µs after the code change
     - 10 µs
   * - Whole record, six reads
     - 
     - 105.6 µs
   * - Whole record, eight reads
     - 
     - 135.6 µs

Settling
--------

The read timing comes from the settling record, ``signoff sim signoff/celda.toml trim_settle --corner tt`` (the bench's ``settle`` mode, no mismatch). It steps the code from 16 to 24 at 40.6 µs and back to 16 at 80.6 µs, eight steps of the trim each way, and prints the tester's and the bridge's mean over every carrier period. The first record (2026-12-24, the netlists of commit 302b238, int1 extracted) gave:

.. list-table::
   :header-rows: 1

   * - Carrier period ending
     - Code
     - Tester read (mV)
     - Bridge mean (mV)
   * - 40.6 µs
     - 16
     - +0.76
     - +0.82
   * - 43.1 µs
     - 24
     - +6.89
     - +14.31
   * - 45.6 µs
     - 24
     - +15.11
     - +14.79
   * - 48.1 µs
     - 24
     - +13.51
     - +12.77
   * - 50.6 µs
     - 24
     - +13.06
     - +13.24
   * - 53.1 to 80.6 µs
     - 24
     - +13.20 to +13.55
     - +13.09 to +13.69
   * - 83.1 µs
     - 16
     - +7.25
     - +0.05
   * - 85.6 µs
     - 16
     - −0.87
     - −0.58
   * - 88.1 µs
     - 16
     - +0.70
     - +1.28
   * - 90.6 µs
     - 16
     - +1.03
     - +0.96
   * - 93.1 to 120.6 µs
     - 16
     - +0.75 to +0.92
     - +0.66 to +0.92

The step is 12.56 mV, 1.57 mV per code. The loop overshoots by about 1.7 mV in the first two carrier periods and then settles with a tail of about 0.2 mV that has decayed by about 10 µs after the step. The period means scatter by ±0.2 mV at the bridge and ±0.15 mV at the tester even when settled, because a single carrier period does not average the loop's own switching pattern, so a read needs several periods.

Every later read therefore waits 5 µs after the code change and averages the next 10 µs (four periods). For this 8-code step, the largest that the search makes after the start read, such a read is off by −0.094 mV going up and +0.082 mV going down against the mean of the settled last 20 µs. These errors come from the settling record rerun on the final bench (trim pins with a 100 ns edge, pauses on a time ramp, the sparse solver; 2026-12-24, commit d76ccad), which prints ``read_error_up_mv`` and ``read_error_down_mv``, with steps of +12.581 and −12.592 mV. The error shrinks with the step, so the 1-code steps that decide the last bit and the final read are off by far less than the 0.1 mV that could change a choice between two neighbouring codes 1.57 mV apart.

Running it
----------

The bench ``trim_production`` in ``signoff/celda.toml`` runs ``scripts/production_trim_bench.tcl``. It builds the whole-loop deck from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` with the board and start includes of the other whole-loop testbenches, selects the sparse solver in place of the board's KLU (Paused transient on a breakpoint note), drives ngspice interactively (``ngspice -p``), and changes the code between reads with ``alter`` of the trim sources that change, a pause on a time ramp (``stop when v(clock) > T``) and ``resume``. Each trim pin is driven through 10 kΩ and 10 pF, a 100 ns edge. Before the whole loop it runs the servo trim bench, ``scripts/trim.tcl``, on the same sample, with an idle celda_bias placed ahead of its int1 so that its int1 has the whole loop's draw (Mismatch draw order note). It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_pre_mv``
     - start read at code 16
   * - ``code``
     - chosen code
   * - ``offset_post_mv``
     - final read at the chosen code
   * - ``servo_code``
     - code that the servo trim bench chooses for the same part

Run one part, or the row's samples, with::

    signoff sim signoff/celda.toml trim_production --corner tt --samples 2 -j 1

Signoff runs no row with fewer than two samples, so the own row ``production_trim_offset`` (±2 mV at tt) runs two. ``make trim-production`` runs 30 fixed-seed samples at tt, ``TRIM_JOBS`` at a time (default 2), and writes ``build/trim_production/table.txt`` (sample, pre-trim offset, code, servo code, post-trim offset). A part of six reads is 105.6 µs of whole loop. With the sparse solver a part took 10 to 14 minutes of wall time on one core, with six to fourteen runs on the machine.

The settling record is the bench's ``settle`` mode, run as its own bench with no mismatch::

    signoff sim signoff/celda.toml trim_settle --corner tt

Results
-------

``make trim-production TRIM_JOBS=6`` on 2026-12-24 (commit d76ccad, int1 extracted, every other block from its schematic, 30 fixed-seed mismatch samples at tt, 65 minutes of wall time, six parts at a time, with the CI run of the same commit beside it for 46 of those minutes) trimmed all 30 parts, and every part resumed through every pause. An earlier run of the bench with KLU (commit dbc6dc0) stopped sample 28 at its first resume, which led to the sparse solver (Paused transient on a breakpoint note). Over the 30 parts:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before trim
     - After trim
   * - Lowest (mV)
     - −15.81
     - −0.55
   * - Highest (mV)
     - +15.02
     - +0.82
   * - Mean (mV)
     - +0.21
     - +0.15
   * - Standard deviation (mV)
     - 6.69
     - 0.41

Every trimmed part ends within −0.55 to +0.82 mV against the specification's ±2 mV. The production trim chose the servo trim bench's code on every part.

.. list-table::
   :header-rows: 1

   * - Sample
     - Before trim (mV)
     - Code
     - Servo bench code
     - After trim (mV)
   * - 1
     - +10.226
     - 10
     - 10
     - +0.733
   * - 2
     - +8.482
     - 11
     - 11
     - +0.567
   * - 3
     - +15.021
     - 7
     - 7
     - +0.816
   * - 4
     - −7.581
     - 21
     - 21
     - +0.278
   * - 5
     - +1.324
     - 15
     - 15
     - −0.246
   * - 6
     - −2.584
     - 18
     - 18
     - +0.589
   * - 7
     - +0.160
     - 16
     - 16
     - +0.084
   * - 8
     - −0.411
     - 16
     - 16
     - −0.472
   * - 9
     - +8.112
     - 11
     - 11
     - +0.254
   * - 10
     - −1.706
     - 17
     - 17
     - −0.150
   * - 11
     - +7.097
     - 12
     - 12
     - +0.792
   * - 12
     - +1.914
     - 15
     - 15
     - +0.390
   * - 13
     - +4.530
     - 13
     - 13
     - −0.220
   * - 14
     - −7.139
     - 21
     - 21
     - +0.711
   * - 15
     - −15.807
     - 26
     - 26
     - −0.091
   * - 16
     - −9.254
     - 22
     - 22
     - +0.202
   * - 17
     - −3.698
     - 18
     - 18
     - −0.521
   * - 18
     - −1.607
     - 17
     - 17
     - −0.033
   * - 19
     - +0.994
     - 15
     - 15
     - −0.546
   * - 20
     - −4.929
     - 19
     - 19
     - −0.177
   * - 21
     - −7.856
     - 21
     - 21
     - +0.038
   * - 22
     - −0.147
     - 16
     - 16
     - −0.132
   * - 23
     - −1.306
     - 17
     - 17
     - +0.271
   * - 24
     - +7.020
     - 12
     - 12
     - +0.718
   * - 25
     - +1.373
     - 15
     - 15
     - −0.258
   * - 26
     - +1.423
     - 15
     - 15
     - −0.176
   * - 27
     - +3.892
     - 14
     - 14
     - +0.693
   * - 28
     - −9.226
     - 22
     - 22
     - +0.264
   * - 29
     - +6.489
     - 12
     - 12
     - +0.154
   * - 30
     - +1.577
     - 15
     - 15
     - +0.008
