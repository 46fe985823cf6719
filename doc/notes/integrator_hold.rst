Integrator hold switches
========================

While the bridge is muted, int1 sees the stream through R_in and no feedback through R_fb, so it integrates the stream and all three integrators run to their clamps before the bridge is released. Each integrator therefore has a transmission gate across its integrating network. With hold asserted, the OTA is a follower, its differential output is zero apart from the switch's drop, the output common mode sits at VIO, and the capacitor starts empty when hold is released with the drivers.

The switches are HV devices, because their gates see AVDD. Their bodies are AGND (NMOS) and AVDD (PMOS).

.. list-table::
   :header-rows: 1

   * - Block
     - Switch
     - NMOS
     - PMOS
   * - celda_int1
     - vgn to platep, vgp to platen
     - 20/0.6 µm, 4 fingers
     - 10/0.5 µm, 2 fingers
   * - celda_int2, celda_int3
     - vgn to outp, vgp to outn (across the capacitor and its zero resistor)
     - 4/0.6 µm
     - 4/0.5 µm

Int1's NMOS carries the stream current of a stuck line (1.2 V over R_in, about 26 µA) with under 10 mV across it at every corner. At the 1.2 V common mode the PMOS adds almost nothing, and it is there for outputs near the top of the swing when hold is asserted. In int2 and int3 the held current is the previous stage's held output over the input resistors, well under 1 µA, so small switches suffice. Their capacitor discharges through the 58 kΩ zero resistor, with a time constant of 2.9 µs.

Pins
----

The two pins are appended to each port list.

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - hold
     - AVDD logic
     - high while the bridge is muted, NMOS gates
   * - holdb
     - AVDD logic
     - complement of hold, PMOS gates

In this commit celda_core and every testbench that instantiates an integrator tie hold to AGND and holdb to AVDD, which is the released state. The core's wiring to the stream watchdog's mute is not part of this change.

Block check
-----------

A scratch testbench (not in CI) holds int1, int2 and int3 as they are connected in celda_core, with int1 extracted, the bias generator, and the comparator as int3's load. INP is stuck at VIO and INN at 0 V behind 200 Ω, both bridge outputs are held low through 2 Ω as a muted bridge holds them, and the trim code is 16. The integrators first run free for 3 µs. Then hold rises in 10 ns and stays asserted up to 25 µs. The held outputs are averaged from 20 to 25 µs. Settling is the time after hold rises until the differential output is within 20 mV of zero. It was run on 2026-12-24 on commit 3fb8ad5 with ``signoff sim`` at each locked corner, and an earlier run on commit bc74d93, whose int1 had AVDD's riser beside vgn (Int1 hold switches and resistor row), gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - int1 output before hold (V)
     - −2.356
     - −2.337
     - −2.374
     - −2.368
   * - int1 held output (mV)
     - −4.02
     - −6.67
     - −4.43
     - −2.73
   * - int2 held output (mV)
     - 0.14
     - 0.54
     - 0.27
     - 0.05
   * - int3 held output (mV)
     - −0.05
     - −0.26
     - −0.15
     - −0.01
   * - int1 output common mode, held (V)
     - 1.200
     - 1.200
     - 1.201
     - 1.201
   * - int1 settling (µs)
     - 0.07
     - 0.07
     - 0.09
     - 0.05
   * - int2 settling (µs)
     - 1.91
     - 4.25
     - 2.53
     - 0.58
   * - int3 settling (µs)
     - 1.29
     - 3.47
     - 1.88
     - 0.08

The whole-loop release (the load's peak swing after the mute) was not run here, because the core does not yet drive hold.

Cost in the released state
--------------------------

The off switches load the virtual grounds and the outputs with their junction and overlap capacitance, and their leakage is in the picoampere range. Removed from the extracted int1 of the OTA stability testbench at tt, the switch devices moved int1's differential margin by 0.31° and its common-mode port estimate by 0.21°. The switches of int2 and int3 lowered the worst margin of the three networks (int3's) by 0.4° at every corner. The larger shifts of int1's margins came with its redraw (Int1 hold switches and resistor row).
