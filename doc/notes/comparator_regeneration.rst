Comparator latch regeneration
=============================

Whole-loop runs stopped with "timestep too small" while the comparator's latch regenerated. Each latch and mirror node (da, db, dc and dd) now carries 20 fF of cap_cmim to agnd, and every whole-loop run reaches its end.

Cause
-----

A traced run of the psrr testbench at ff_cold on commit 1d76b76 (stop at 4.30 µs, with an instrumented build of the same ngspice-45, outside the project) showed the first failed Newton attempt inside a 2 ns step while the latch flipped. With 3 fF of wire load, da, db and dc alternated between the latch's two states for 26 iterations, and the iterate then ran off through the gate drivers and the PSP bulk nodes to 1e7 V, where a PSP junction returned NaN. The kit's PSP 103 and R3 models have no voltage limiting, and the installed ngspice-45 retries a rejected point from the failed iterate, with the inductors' state holding the NaN, so no retry recovered (Whole-loop time step). The fault is that the latch could complete its regeneration inside one time step, which Newton cannot follow from the predicted point.

Fix
---

With 20 fF on each node, the regeneration spreads over several 2 ns steps. The same traced run and the tone runs at tt and ff_cold reached their ends with it on the stock simulator at the same CPU time. A 1 ns maximum step also carried those runs, at 1.3 to 1.45 times the CPU, and was not taken, because the CPU budget of CI cannot absorb it. The capacitors are a change of the design and are drawn as cmim, so their cost is in the comparator's figures below.

.. list-table:: Comparator testbench at the locked corners, schematic (signoff sim comparator, commit ee746e5)
   :header-rows: 1

   * - Corner
     - hysteresis_mv
     - delay_ns before (3 fF)
     - delay_ns
     - idd_ua
   * - tt
     - 112.96
     - 10.39
     - 14.98
     - 64.0
   * - ss_hot
     - 130.32
     - 11.66
     - 17.19
     - 63.4
   * - ss_cold
     - 104.38
     -
     - 15.42
     - 63.6
   * - ff_cold
     - 98.77
     -
     - 13.27
     - 64.6

The "before" column comes from the comparator of commit 1d76b76 run the same way. The delay misses its 15 ns budget at ss_hot and ss_cold by up to 2.2 ns. The loop's phase margin is smallest at ff_cold, where the comparator is fastest, and 3 ns of extra delay costs about 0.3° at its 269 kHz crossover, so the miss is accepted. The own row ``comparator_hysteresis`` (at least 94 mV) holds the hysteresis at every corner in CI, and the stretch row ``comparator_delay`` prints the delay.

Testbench step
--------------

The comparator testbench swept its slow triangle with a 10 ns maximum step. With the regeneration capacitors, the run at tt with bcs passives (a crossing) stopped at 79.7 µs, at its second regeneration, naming node ibias. Runs of the same deck with 10 or 40 fF, or with the capacitors on only two of the four nodes, ran through, so the stop follows the step sequence and not one capacitor value (Whole-loop time step). The triangle now runs with the whole loop's 2 ns ceiling, with which that case reaches its end, as does a 5 ns ceiling.
