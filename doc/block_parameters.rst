Block parameters of the model
=============================

The real-number model reads its block parameters from ``params.txt``, one ``name value`` pair a line in SI units. ``params::extract header netlist folder`` in ``scripts/params.tcl`` writes that file. It runs four small ngspice testbenches at the corner that the header sets (models, temperature, vdd and vio, options, and a mismatch sample where the header draws one) with the cells of the netlist, so int1 is simulated from its extraction wherever the run uses it. The model bench and the psrr bench's post both call it, because benches share no results.

Testbenches
-----------

+--------------------------------+-------------------------------------------+------------------------------------------------------------+
| Testbench                      | Parameters                                | Method                                                     |
+================================+===========================================+============================================================+
| ``benches/param_integrators``  | ota1_gain to ota3_gain,                   | AC run of the three integrator networks, each OTA loaded   |
|                                | ota1_gbw_hz to ota3_gbw_hz                | by its own network and the next stage, as in the OTA       |
|                                |                                           | stability testbench. Gain is output over virtual-ground    |
|                                |                                           | voltage near 300 Hz, divided by the cosine of its phase.   |
|                                |                                           | Bandwidth is the gain at 1 MHz times 1 MHz.                |
+--------------------------------+-------------------------------------------+------------------------------------------------------------+
| ``benches/param_integrators``  | int1_in_hz, int1_fb_hz, int2_hz, int3_hz, | Zero-volt sources read the current into each resistor     |
|                                | int2_zero_hz, int3_zero_hz                | port. The input resistance and the feedback branch's       |
|                                |                                           | capacitance are averaged from 1 to 10 kHz and must agree   |
|                                |                                           | within 2%. The zero is where the feedback branch's phase   |
|                                |                                           | crosses −45°. A second AC run drives the bridge outputs    |
|                                |                                           | for int1's R_fb.                                           |
+--------------------------------+-------------------------------------------+------------------------------------------------------------+
| ``benches/param_comparator``   | comparator_delay_s,                       | The comparator testbench with a shorter triangle and       |
|                                | comparator_hysteresis_v                   | shorter steps. The delay is the worse of the two           |
|                                |                                           | directions at 20 mV overdrive, as in comparator_delay.     |
+--------------------------------+-------------------------------------------+------------------------------------------------------------+
| ``benches/param_driver``       | driver_delay_s, dead_time_s               | The dead-time testbench for 11 µs, with the driver inputs  |
|                                |                                           | saved. Each is averaged per edge kind (leg rising or       |
|                                |                                           | falling, current out of or into the leg), then over the    |
|                                |                                           | four kinds.                                                |
+--------------------------------+-------------------------------------------+------------------------------------------------------------+
| ``benches/param_bridge``       | ron_p_ohm, ron_n_ohm                      | Operating point with 100 mA through leg A's PMOS and leg   |
|                                |                                           | B's NMOS, gates at the rails.                              |
+--------------------------------+-------------------------------------------+------------------------------------------------------------+

Each deck is the testbench's title, the header, the netlist and the testbench's body. An ``.include`` of a cell that the netlist already defines is left out, because ngspice keeps a subcircuit's first definition. Every log is checked for errors, failed measures, 'Timestep too small' and subcircuit redefinitions, and any of them stops the extraction.

Running it
----------

Run the model bench at one corner with::

    signoff sim signoff/celda.toml model --corner tt

Its command log lists every parameter, and the file is in ``spec/model/tt/params/params.txt`` of the run folder. The psrr bench's post takes its header from the part of the run's ``run.sp`` ahead of ``.include cells.spice``, extracts the parameters at the run's corner and prints ``psrr_gap_db``, the model's ripple rejection at the run's ripple frequency, duty and amplitude minus the transistor figure. The duty and amplitude come from the deck's ``.param`` line unless the run sets ``duty`` or ``ripple`` (``--at duty=0.5``).

Figures
-------

The table comes from the model bench of the CI run on commit 06a5014 (2026-12-24, ``spec/model/CORNER/params/params.txt``), with int1 extracted and every other block from its schematic. The same run's model figures are in the Real-number model document.

.. list-table:: Block parameters at the locked corners (model bench of the CI run on commit 06a5014, 2026-12-24; Hz, s, V and Ω with the prefix shown)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ota1_gain
     - 3660
     - 3403
     - 3961
     - 3811
   * - ota2_gain
     - 5959
     - 5626
     - 7081
     - 6072
   * - ota3_gain
     - 11394
     - 10812
     - 12997
     - 11614
   * - ota1_gbw_hz
     - 41.7 M
     - 32.9 M
     - 35.1 M
     - 54.0 M
   * - ota2_gbw_hz
     - 45.3 M
     - 35.3 M
     - 45.3 M
     - 57.4 M
   * - ota3_gbw_hz
     - 46.1 M
     - 36.0 M
     - 46.0 M
     - 58.5 M
   * - int1_in_hz
     - 191.9 k
     - 156.9 k
     - 159.8 k
     - 238.4 k
   * - int1_fb_hz
     - 64.0 k
     - 52.3 k
     - 53.3 k
     - 79.4 k
   * - int2_hz
     - 66.3 k
     - 54.2 k
     - 55.2 k
     - 82.3 k
   * - int3_hz
     - 33.1 k
     - 27.1 k
     - 27.6 k
     - 41.2 k
   * - int2_zero_hz
     - 55.2 k
     - 45.1 k
     - 46.0 k
     - 68.7 k
   * - int3_zero_hz
     - 55.3 k
     - 45.2 k
     - 46.0 k
     - 68.8 k
   * - comparator_delay_s
     - 14.88 n
     - 17.06 n
     - 15.32 n
     - 13.23 n
   * - comparator_hysteresis_v
     - 113.3 m
     - 130.7 m
     - 104.7 m
     - 99.1 m
   * - driver_delay_s
     - 1.94 n
     - 2.62 n
     - 2.08 n
     - 1.50 n
   * - dead_time_s
     - 2.37 n
     - 3.56 n
     - 2.78 n
     - 1.65 n
   * - ron_p_ohm
     - 0.495
     - 0.740
     - 0.610
     - 0.352
   * - ron_n_ohm
     - 0.289
     - 0.405
     - 0.271
     - 0.215

One extraction took 70 to 90 CPU seconds on the shared eight-core machine with six to eight other ngspice runs beside it.

Limits
------

Below about 100 Hz, int1's OTA reads up to 1.5 times more gain in this testbench than near 300 Hz (4596 at 10 Hz against 3154 at tt on commit 302b238), while int3's OTA does not change. The 300 Hz figure is the one written. The cause of the low-frequency rise has not been traced.

The bandwidth is a single-pole figure. The OTA's own unity crossing lies elsewhere because of the nulling zero and the second pole, which the model does not hold.

The triangle of the comparator testbench here is 1.3 times as steep as in the comparator testbench, which widens the hysteresis read by about 0.5 mV, and its 0.4 µs steps moved the delay at tt by 0.04 ns.
