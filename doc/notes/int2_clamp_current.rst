Int2's clamps at the fast, hot, low-supply crossing
===================================================

What happened
-------------

At ff transistors with bcs passives, 3.0 V and 85 °C, the psrr testbench gave 54.11 dB of ripple rejection against the 55 dB of psrr_10k (``signoff sim signoff/celda.toml psrr --corner ff_cold --at vdd=3.0 --at temp=85``, 2026-12-24, commit 00a688e, int1 extracted). The loop tracked, with 2.000 bridge edges per stream period and 0.95 µV at 10 kHz between int1's virtual grounds, and the model read 10.7 dB more than the transistors. No locked corner pairs fast transistors and bcs passives with 3.0 V, and the crossings had last been run before int1's hold switches, its larger resistor units and C1 = 18 pF.

Cause
-----

Each of int2's networks is spanned by a pair of diode-connected sg13_hv_nmos of 1 by 1 µm, from each output to the opposite virtual ground, which hold int2 inside its OTA's range in overload. At 3.0 V the stream outweighs the bridge at int1 by most (G·VIO − PVDD is largest), and bcs passives shorten every RC, so int1 and int2 ramp furthest in each state. Int2's networks reached 0.848 V there (``int2_network_v``). A DC sweep of one clamp device with its source at 1.2 V and its body at ground gives, at ff and 85 °C, 1.1 nA at 0.6 V, 17 nA at 0.7 V, 0.18 µA at 0.8 V and 0.92 µA at 0.9 V, so the clamps conducted on every peak. Their current, which the ripple modulates, enters at int2's virtual grounds, where the loop suppresses it only by int1's gain. The model has no clamp current below its clamp level, which is why it read so much more.

Fix
---

Int2 now takes int1's outputs through 48.05 kΩ per side (three 16.02 kΩ segments, 1.5 times the former 32.03 kΩ) and int3 takes int2's through 96.13 kΩ per side (four 24.03 kΩ segments, two thirds of the former 144.2 kΩ). Int2's swing falls to two thirds, int3's input current for a given int2 output rises by 1.5, and R_in2·C2·R_in3·C3, the loop's transfer and both zeros stay as they were. The clamps are unchanged, so they still hold int2 in overload. The testbenches that stand for int2's input as int1's load (ota, ota_int1 and watchdog) follow the new value.

The figures below come from ``signoff sim`` runs of the psrr, tone and clipping testbenches on 2026-12-24, with int1 extracted and every other block from its schematic, on commit 00a688e (before) and on commit 7fe6572 (after).

.. list-table:: Before and after the fix
   :header-rows: 1

   * - Run
     - Figure
     - Before
     - After
   * - psrr, ff, 85 °C, 3.0 V, bcs
     - psrr_db
     - 54.11
     - 63.99
   * - psrr, ff, 85 °C, 3.0 V, bcs
     - int2_network_v
     - 0.848
     - 0.595
   * - psrr, ff, 85 °C, 3.0 V, bcs
     - psrr_gap_db
     - 10.70
     - 0.89
   * - tone, ff, 85 °C, 3.0 V, bcs
     - int2_network_v
     - 0.849
     - 0.596
   * - clipping, ss_cold
     - int2_peak_v (overload)
     - 2.396
     - 2.390
   * - clipping, ss_cold
     - recovery_us
     - 12.5
     - 10.0

A third run of commit 00a688e with the eight clamp devices of int2 and int3 commented out, and nothing else changed, gave 64.15 dB with int2's networks at 0.898 V, so the clamps alone cost the 10 dB, and the fix takes it back while they stay in place. The psrr testbench and the tone testbench now print ``int2_network_v`` and ``int3_network_v`` at every corner, and own row ``psrr_10k_ff_hot_3v0`` holds the crossing in every CI run. Under the eight mismatch samples of ``make psrr-mismatch`` at ss_hot the fix moves single samples by −0.17 to +0.10 dB, to 56.73 to 57.89 dB (Ripple rejection under mismatch). The figures of the fix at the locked corners are in the Results of the README and the datasheet, from the CI run on commit 06a5014.
