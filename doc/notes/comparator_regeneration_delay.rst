Comparator delay with regeneration capacitors
=============================================

Commit 1a6bd86 added 20 fF of cap_cmim to each latch and mirror node of celda_comparator (da, db, dc and dd) so that the latch regenerates over several time steps of the whole loop. On the comparator testbench this slows the comparator past its 15 ns target and stops one run.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``delay_ns`` before
     - ``delay_ns`` with 20 fF
   * - tt
     - 10.39
     - 14.99
   * - ss_hot
     - 11.66
     - 17.20
   * - tt_bcs
     - 10.32
     - stops at 79.7 µs
   * - tt_wcs
     -
     - 15.50
   * - ss_cold
     -
     - 15.42
   * - ss_cold_3v6
     -
     - 15.51

The figures come from ``signoff sim sweeps/crossings.toml comparator`` and from a ``signoff run --only spec`` of a configuration that held the block testbenches with the crossing corners, on the schematic, with the comparator of commit 1d76b76 for the "before" column. At ``tt_bcs`` ngspice stops the comparator testbench with "timestep too small" at node ``ibias`` at 79.7 µs, where the other runs find their falling threshold (``tdn``). Hysteresis stays between 98.7 and 130.3 mV and supply current near 64 µA.

The delay target and the stop at ``tt_bcs`` are open. A smaller regeneration capacitor trades the delay against the whole-loop stops that the capacitors were added for (Whole-loop time step), so the size has to be chosen from the whole-loop runs and the comparator testbench together.
