Whole-loop cost
===============

CI on commit 1e11635 took 481 CPU minutes on eight cores, 448 of them in the 19 whole-loop runs (1950 µs of loop at 10 to 16 CPU-s per µs on this machine, a 2.0 GHz AMD EPYC). This note records where a whole-loop run spends its time, what was tried on 2026-12-23 to make it cheaper, and what was kept. Every run below was made by hand outside CI on the netlists of CI's run folders of commit 1e11635 (int1 extracted, every other block from its schematic), with the project's reltol of 1e-4 and a 2 ns maximum step unless a row says otherwise.

Where the time goes
-------------------

The first 10 µs of the psrr deck at tt, run alone (operating point included): 90.9 CPU-s, 8656 accepted and 1570 rejected time points, 28948 Newton iterations on 3342 equations. ngspice's counters give 66.5 s to loading the matrix, 12.9 s to factoring and 3.5 s to solving. A profile of 3 µs (perf) gives 37.5% in the PSP 103 model, 12% in the maths library (mostly PSP's pow, log and exp), 5.4% in the R3 resistor model and 41% in ngspice itself.

Of the accepted steps, 4817 sat at the 2 ns ceiling and covered 9.63 of the 10 µs. 3235 were shorter than 0.1 ns, in eight clusters of about 6.4 ns, one at each comparator decision: both gate drivers switch there, and their stages swing 3.3 V in about 0.3 ns each, one after another through the dead-time chain.

With int1 from its schematic, 4 µs of the same deck (trapezoidal rule and KLU, as below) took 33.7 CPU-s with the trim DAC and 25.9 CPU-s with the trim DAC left out, for nearly the same number of iterations: the DAC's 79 static transistors and 41 resistors are 23% of every iteration. The DAC is drawn inside int1, so no change was made to it here.

Option trials
-------------

10 µs of the psrr deck at tt, six runs side by side:

.. list-table::
   :header-rows: 1

   * - Options
     - Iterations
     - CPU-s
     - Outcome on full records
   * - Gear, sparse solver (as CI)
     - 28948
     - 115.1
     - every CI run reaches its end
   * - reltol 3e-4
     - 23245
     - 98.8
     - not run
   * - trtol 20
     - 23661
     - 103.3
     - not run
   * - trtol 50
     - 19949
     - 84.5
     - psrr at ff_cold stopped at 11.8 µs
   * - reltol 1e-3
     - 18213
     - 80.9
     - psrr at ff_cold stopped at 27.7 µs, tone at tt at 15.67 µs
   * - reltol 1e-3, trtol 20
     - (stopped)
     -
     - psrr at tt stopped at 2.73 µs
   * - Gear, KLU (three runs side by side)
     - 28949
     - 105.7 against 115.1
     - same time points as the sparse solver
   * - trapezoidal rule, KLU (three runs side by side)
     - 24035
     - 77.9 against 115.1
     - every full record below reaches its end

With Gear, a 5 ns ceiling stopped this deck at 7.73 µs and a 10 ns ceiling at 4.41 µs; with the trapezoidal rule and KLU a 4 ns ceiling stopped the psrr run at ff_cold at 5.17 µs and the tone run at tt at 17.37 µs, and a 3 ns ceiling ran 30 µs of the tone run at tt with 21% fewer time points. ngspice named the main diode of a Schottky clamp (xdah1) in each of these stops. In the tone run at tt with reltol 1e-3 (stop at 15.67 µs) the saved nodes show the comparator flipping across the last two accepted 2 ns steps (latch node da from 0.88 to 0.65 to 0.17 V, mirror node dd from 3.29 to 2.89 to 1.87 V) with the bridge static: the looser tolerance let the step stay at the ceiling while the latch regenerated, which is the failure of the Comparator latch regeneration note. Four runs of the same tone deck to 25 µs with the clamp arrays removed or cut down to parts of the kit's subcircuit all passed the stop, which does not separate the clamp from the step sequence, since any netlist change moves these stops (Whole-loop time step note).

What was kept
-------------

The whole-loop testbenches integrate by the trapezoidal rule and factor with KLU (``.option method=trap klu`` in the board include), at reltol 1e-4 and the 2 ns ceiling; block testbenches keep Gear and the sparse solver. Full records on CI's netlists with the two options, against CI's Gear figures on the same netlists:

.. list-table::
   :header-rows: 1

   * - Run
     - Trapezoidal, KLU
     - Gear, sparse (CI)
     - CPU-s, against CI's wall time of the run
   * - psrr at ff_cold
     - 65.143 dB, 2.000 edges
     - 65.264 dB, 2.000 edges
     - 1175 against 2026
   * - psrr at ss_cold
     - 57.640 dB, 2.000 edges
     - 57.600 dB, 2.000 edges
     - 1191 against 2222
   * - tone at tt
     - 8.9433 dB, 88.159%, 0.675 V
     - 8.9433 dB, 88.159%, 0.675 V
     - 1017 against 1701
   * - tone at ff_cold
     - 8.9427 dB, 89.050%, 0.672 V
     - 8.9427 dB, 89.050%, 0.672 V
     - 977 against 1786
   * - loop at ff_cold
     - 36.23 deg
     - 36.20 deg
     - 620 against 1092
   * - idle at tt
     - 1.18791 mA
     - 1.18762 mA
     - 530 against 1141

The hand runs had five to eight runs beside them, CI had eight. The larger ceilings and looser tolerances were not kept, because each stopped a record.

Records were shortened where the record itself shows the figure settled:

- mismatch: 40 µs with the offset averaged over 20 to 40 µs, in place of 65 µs and 25 to 65 µs. On the five CI records the two windows agree within 0.032 mV (sample 5, 1.313 mV over 20 to 40 µs against 1.281 mV over 25 to 65 µs; the other samples within 0.015 mV), and every window counts 2.000 edges.
- idle: 50 µs with the currents averaged over 25 to 50 µs, in place of 75 µs and 25 to 75 µs. The 75 µs run at tt above gave 1.18778 mA over 25 to 50 µs and 1.18791 mA over 25 to 75 µs; windows starting at 15 and 10 µs read 0.13% low and 0.18% high.

The tone and loop records keep their 25 µs of settling: on the long records of 2026-12-23 a window from 15 µs moved the loop margin by 4.2 deg at tt and 12.5 deg at ss_hot, and the tone gain by 0.008 dB.

Second pass: tolerances on full records, run sharing, the clamps
----------------------------------------------------------------

These runs were made by hand on 2026-12-23 on the netlists of CI's run folders of commit ca82eea (trapezoidal rule and KLU, 2 ns ceiling, reltol 1e-4 unless a row says otherwise).

10 µs of the psrr deck at tt, operating point included, three to five runs side by side:

.. list-table::
   :header-rows: 1

   * - Options added
     - Iterations
     - Time points
     - CPU-s
   * - none
     - 24293
     - 8689
     - 61.8
   * - ``newtrunc``, or ``newtrunc ltereltol=1e-3 lteabstol=1e-6``
     - 24293
     - 8689
     - 61.9, 58.7
   * - chgtol 3e-14
     - 21983
     - 7939
     - 60.1
   * - trtol 12
     - 21869
     - 7952
     - 59.1
   * - chgtol 1e-13
     - 19932
     - 7146
     - 56.4
   * - chgtol 1e-13, trtol 12
     - 18767
     - 6684
     - 51.9
   * - chgtol 1e-13, trtol 20
     - 17264
     - 6275
     - 47.9
   * - chgtol 1e-12
     - (stopped at 7.74 µs)
     -
     -

``newtrunc`` changed no time point, so this build does not use it. A step histogram of 6 µs of the same deck (every node saved) put 1446 of 4627 accepted steps under 0.1 ns and 2908 at the ceiling; the short steps are spread over the gate drivers' stages, the bridge gates and outputs and the clamps, with no one node holding most of them.

The most promising setting, chgtol 1e-13 with trtol 20, was then run on all 19 of CI's whole-loop netlists at their full lengths, eight at a time. Six of the first eight that ran stopped with "timestep too small": tone at ss_cold at 4.83 µs, loop at ff_cold at 3.96 µs, tone at ff_cold at 10.67 µs, psrr at ff_cold at 16.79 µs, loop at tt at 12.78 µs and quiet at tt at 12.74 µs, and the batch was stopped there. The saved nodes of two stops were read, quiet at tt and the chgtol 1e-12 stop of the table (psrr at tt, 7.74 µs): both came about 240 ns after a stream edge, with the bridge static and the last steps at the 2 ns ceiling, which is where the comparator decides, and the saved stream inputs alternate by about 0.5 mV from one step to the next (the trapezoidal rule's undamped ringing after the stream edge). ngspice named a clamp's main diode in every stop, as before. So each looser tolerance lets a step stay at the ceiling while the latch regenerates, as in the first pass, and none was kept. The charge tolerance is what catches the start of the regeneration: with chgtol at its default the latch nodes' own charge (20 fF at about 1 V) sets their tolerance, and a larger chgtol loosens exactly those nodes.

The CPU time of a run depends on how many runs share the machine. The same 10 µs deck took 65.1 CPU-s alone, 60.1 and 61.1 with two side by side, 68.3 to 72.5 with four, and 84.5 to 97.7 with eight, every run with the same 24293 iterations. With eight whole-loop runs at once, as in CI on eight cores, each run costs about 1.45 times what it costs with two at once, as a two-core machine would run them.

The clamps were made one instance with m=6 for each position in place of six repeated instances (four in place of 24 in the whole loop; commit 4763889). The kit's Schottky has no mismatch draw, so the circuit should be the same: the dead-time bench at tt moved from 2.2521 to 2.2522 ns, and over 10 µs of the psrr deck at tt the load voltages differed by at most 12 µV with identical clamp levels. Two runs side by side took 57.3 CPU-s with the merged clamps and 59.8 without, about 4% less, while single runs here scatter by several percent. But the CI run of that commit stopped the psrr run at ff_cold at its first time points (37 ps, "timestep too small" at node decouple), and the planted dead-time fault's run at ss_cold with "Transient op failed, timestep too small" (read from that run's log, not rerun by hand); the psrr deck with the six instances restored ran by hand past 1 µs. The six instances are back, and the merge is not used. Why the merged instance fails at the start was not traced.

Two other levers were looked at and not taken:

- The ripple window from 40 to 140 µs in place of 50 to 150 µs would save 50 µs of loop per CI run. On CI's records of commit ca82eea it moves ripple rejection by -0.12, +0.11, +0.04 and -0.34 dB (tt, ss_hot, ss_cold, ff_cold) and raises the quiet floor from 0.63 to 2.43 µV, so the load is still settling at 40 µs at the level the ff_cold figure reads.
- A binary-weighted or R-2R trim DAC would need about a fifth of the string DAC's 77 transistors, but its middle step carries the mismatch of its largest leg, while the step limit of 1.6 mV leaves 2% over the nominal 1.57 mV step; the string DAC's every step is one unit (Trim DAC device count note). It was not redesigned.

What remains
------------

The CI run on commit ca82eea, which carries these changes and the inductor start current, took 297 CPU minutes and 52.1 minutes on eight cores (481 and 79.7 on commit 1e11635). Its 19 whole-loop runs reached their ends with no 'Timestep too small' in any of the 70 run logs, and took 267 CPU minutes for 1800 µs of loop, 8.9 CPU-s per µs with eight runs side by side. Its figures agree with the Gear run of 1e11635 where the start did not change: tone gain, efficiency and overshoot to the printed digits at every corner, loop margin within 0.52 deg (49.60 against 49.08 at ss_cold), idle current 1.18778 against 1.1876 mA, mismatch offsets within 0.03 mV.

CI on commit 4763889, held to two of the eight cores (``taskset -c 0,1``; signoff then runs two at a time) with the other six idle, took 115.7 minutes and 214.6 CPU minutes. Its psrr run at ff_cold stopped at its start (merged clamps, above); with that run, about 150 µs of loop, two cores need about 123 minutes and 230 CPU minutes. CI on commit 5f72579, which takes the merge back, took 59.6 minutes and 341.5 CPU minutes on eight cores. Both miss the plan's 120 minutes on two cores and 200 CPU minutes (``ci_budget``), and the whole loop still costs several times the plan's 1.5 CPU-s per µs (``loop_cost``).

Within the circuit as it stands, the step count is held by the comparator: the 2 ns ceiling and the default charge tolerance are what catch the latch's regeneration, and every looser setting tried stopped records; each stop whose saved nodes were read came at a comparator decision. The cost of each step is held by the device count, of which the trim DAC's static devices take about 23% of each iteration, and the gate drivers hold 76 of the 258 PSP instances. What would move the cost by more than a few percent is a comparator whose regeneration a larger step can follow, which the delay budget resists (its delay already misses 15 ns at the slow corners), or a trim DAC with far fewer devices that still holds its step within 1.6 mV under mismatch.

CI runs
-------

Every CI run below was made on a clean clone with an empty HOME on this kind of machine (eight cores of a 2.0 GHz AMD EPYC). The same commit's figures come out to the last digit from run to run, but the CPU and wall time of a run move by up to two times with what else the machine runs, so each line names the machine's load.

.. list-table::
   :header-rows: 1

   * - Commit, date
     - Cores
     - Other load
     - Wall time
     - CPU time
     - Notes
   * - 1e11635, 2026-12-23
     - 8
     - not recorded
     - 79.7 min
     - 481 CPU min
     - Gear for the whole loop, longer mismatch and idle records
   * - ca82eea, 2026-12-23
     - 8
     - not recorded
     - 52.1 min
     - 297 CPU min
     - trapezoidal rule and KLU; 8.9 CPU-s per µs of loop with eight runs side by side
   * - 4763889, 2026-12-23
     - 2 of 8 (``taskset -c 0,1``)
     - the other six idle
     - 115.7 min
     - 214.6 CPU min
     - the merged clamps stopped the psrr run at ff_cold at its start (about 150 µs of loop, about 15 CPU min, missing); with it, about 123 min and 230 CPU min on two cores
   * - 5f72579, 2026-12-23
     - 8
     - not recorded; the machine was shared with other sessions' runs
     - 59.6 min
     - 341.5 CPU min
     - the merged clamps taken back; spec group 3475 s
   * - c2b42b2, 2026-12-23
     - 8
     - nothing else running
     - 28.4 min
     - 157 CPU min (9,370 s user, 40 s system)
     - about 5 CPU-s per µs of loop with eight side by side; the quiet record started at 17 minutes and ran alone for the last 7

   * - 0b993e3, 2026-12-24
     - 8
     - one hand ngspice run for about 10 of the minutes
     - 26.8 min
     - 179.9 CPU min (10,721 s user, 73 s system)
     - the model bench, the production trim and the quiet run at ff_cold added; ended SIGNOFF FAIL, because the planted zero-resistor fault stopped the model bench at ff_cold instead of failing its row
   * - 4ae1464, 2026-12-24
     - 8
     - nothing else running
     - 23.5 min
     - 160.2 CPU min (9,542 s user, 71 s system)
     - SIGNOFF OPEN; the same figures as 0b993e3 to the last digit; about 2160 µs of whole loop, so at most 4.45 CPU-s per µs counting every other bench in
   * - 40ab12c, 2026-12-24
     - 8
     - one or two hand ngspice runs
     - 24.8 min
     - 159.6 CPU min (9,507 s user, 71 s system)
     - SIGNOFF OPEN, the same figures
   * - d76ccad, 2026-12-24
     - 8
     - six to seven other ngspice runs (the 30-sample production trim and its settling record)
     - 46.4 min
     - 194.4 CPU min (11,579 s user, 84 s system)
     - SIGNOFF OPEN; the production trim on the sparse solver, 0.57 and 0.73 mV; every other figure as on 4ae1464
   * - e0d3e94, 2026-12-24
     - 8
     - up to four hand ngspice runs for part of the time
     - 35.6 min
     - 227.0 CPU min (13,529 s user, 91 s system)
     - the sequencer with its flow, the watchdog testbench and the wake-up, stream-loss and duty-end whole-loop runs added; SIGNOFF FAIL, because the production trim's netlist lacked the watchdog and the wake-up run at tt stopped in its operating point (Wake-up operating point note)
   * - aef7d08, 2026-12-24
     - 8
     - nothing else running
     - 40.0 min
     - 277.1 CPU min (16,518 s user, 110 s system)
     - SIGNOFF PASS for celda and celda_int1; the wake-up run starts from zero rails, and the production trim's netlist holds the watchdog
   * - 06a5014, 2026-12-24
     - 8
     - four other ngspice runs (a psrr run under eight mismatch samples at ss_hot) for the first hour
     - 62.0 min
     - 316.5 CPU min (18,867 s user, 121 s system)
     - SIGNOFF PASS for celda and celda_int1; one psrr run more, at ff, 85 °C, 3.0 V (own row psrr_10k_ff_hot_3v0), and int2's and int3's input resistors scaled
   * - 7fd11aa, 2026-12-24
     - 8
     - nothing else running
     - 44.6 min
     - 306.6 CPU min (18,271 s user, 122 s system)
     - SIGNOFF PASS for celda and celda_int1; every figure as on 06a5014 (the posts share one network measurement)
The two-core run is not a two-core machine, whose cache and memory may differ. A whole-loop run costs about 1.45 times as much with eight runs at once as with two (Second pass, above), so on an idle machine a two-core run should need less CPU in all than an eight-core run.

The run on commit 4ae1464 is within the plan's 30 minutes on eight cores and 200 CPU minutes. No two-core run was made on it. Since a whole-loop run costs less CPU with two runs at a time than with eight, its 160 CPU minutes should fit two cores in about 80 minutes of wall time, against the 120-minute limit. A larger maximum step on every whole-loop run, now that the starts agree with themselves, was not tried in this step.
