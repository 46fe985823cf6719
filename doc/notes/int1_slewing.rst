Slewing first integrator
========================

With 5 pF integrating capacitors, int1's OTA slewed at every stream edge at the cold corners, and ripple rejection fell to 37.9 dB at ff_cold and 42.4 dB at ss_cold against 55 dB. The earlier note on ripple rejection at ss_cold did not find this, because it looked at int1's outputs and not at its virtual grounds.

Cause
-----

Between a stream edge and the bridge edge that answers it, the stream and both bridge outputs pull each virtual ground the same way, and about (G·VIO + PVDD)/R_fb = 48 µA flows into the two capacitors. In each state that follows, int1 ramps at a rate set by PVDD, so the ramp and any slewing are modulated by the ripple. With 5 pF, the hand runs on commit 1d76b76 (int1 extracted, psrr at ff_cold carried to its end by the comparator's regeneration capacitors) showed the virtual grounds parting by −175 to +115 mV, with 0.32 mV at 10 kHz and 13 mV of mean difference, and int1's outputs swinging from 0.59 to 2.41 V. An error at int1's input is not suppressed by the loop, so it sets the ripple at the load. Those runs were made outside CI and were not repeated on the final netlists.

The OTA's output stage sourced four bias units (40 µA at tt). The bias generator gives 7.9 µA per unit at ss_cold (run by hand on the schematic), so the stage sourced about 32 µA there, against a demand of about 33 µA at a stream edge.

Fix
---

The loop filter is scaled for dynamic range. C1 is 15 pF, so R_fb·C1 is three times longer and int1's outputs swing a third as far, and int2's input resistors are a third of their earlier value (38.67 kΩ), so the loop's transfer is unchanged. Int1's OTA is budgeted in current: the output stage of celda_ota sources eight units (80 µA at tt), and the Miller nulling resistor falls from 10 to 7.5 kΩ, which keeps the nulling pole above int1's crossover. The same OTA serves int2 and int3, so int2's output can also source its clamp current and int3's input when int1 clips.

Three figures of the psrr testbench and one of the ota testbench hold the result at every corner as own rows: int1's differential output swing (``int1_swing``, at most 0.8 V), the 10 kHz and mean differences between its virtual grounds (``int1_vg_10k``, at most 20 µV, and ``int1_vg_mean``, within ±1 mV), and the OTA's source capability over the edge demand (``int1_source``, at least 1.5). The layout labels vgp and vgn, so the extraction names them and the psrr testbench reads them.

.. list-table:: Ripple runs on the schematic with the scaled filter (signoff sim, psrr, commit 1a6bd86 with the figures of commit ee746e5)
   :header-rows: 1

   * - Corner
     - psrr_db
     - int1_swing_v
     - int1_vg_10k_uv
     - int1_vg_mean_mv
   * - tt
     - 61.05
     - 0.745
     - 0.32
     - 0.0016
   * - ss_hot
     - 56.89
     - 0.767
     - 0.66
     - 0.0021
   * - ss_cold
     - 57.44
     - 0.732
     - 0.66
     - 0.0023
   * - ff_cold
     - 64.89
     - 0.667
     - 0.39
     - 0.0011

The figures on the extracted int1 are in the README's results table.

Zeros moved up
--------------

The loop gain at 10 kHz grows with the square of the zero frequency, so moving the zeros of int2 and int3 up was tried to buy margin at the slow corners. Both runs were made by hand on the schematic with R_z shortened in both integrators.

.. list-table::
   :header-rows: 1

   * - Zeros
     - psrr_db ss_hot
     - psrr_db ss_cold
     - loop pm_deg ff_cold
     - int1_swing_v ss_hot
   * - 55 kHz (58 kΩ)
     - 56.89
     - 57.44
     - 36.39
     - 0.767
   * - 61 kHz (52.2 kΩ)
     - 58.50
     - 59.04
     - 33.75
     - 0.818
   * - 65 kHz (49 kΩ)
     - 59.49
     - 59.83
     - 32.19
     - 0.854

Higher zeros raise int1's swing past its 0.8 V budget at ss_hot and take the loop margin at ff_cold toward its 30° limit, so the zeros stay at 55 kHz. The aim of 58 dB at the slow corners is therefore not reached, and psrr_10k is met with about 2 dB of margin there.
