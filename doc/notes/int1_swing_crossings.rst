Int1's swing at the bcs crossings
=================================

With C1 = 15 pF, int1's differential output stays within its 0.8 V budget (own row ``int1_swing``) at the four locked corners, 0.664 to 0.763 V. The psrr testbench run at the five crossing corners of ``sweeps/crossings.toml`` (``signoff sim sweeps/crossings.toml psrr --corner C --samples 0``, one run per corner, 2026-12-23, commit 6ccc0be, int1 extracted) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - int1_swing_v
     - int1_vg_10k_uv
     - int1_vg_mean_mv
     - psrr_db
     - edges_per_period
   * - ss_cold_3v6
     - 0.498
     - 0.78
     - 0.0015
     - 59.29
     - 2
   * - ff_hot_3v0
     - 1.078
     - 0.99
     - 0.0046
     - 55.66
     - 2
   * - tt_wcs
     - 0.634
     - 0.61
     - 0.0027
     - 58.45
     - 2
   * - tt_bcs
     - 0.905
     - 0.87
     - 0.0027
     - 64.10
     - 2
   * - ff_cold_vio_1v14
     - 0.529
     - 0.54
     - 0.0009
     - 65.55
     - 2

The swing passes 0.8 V at the two crossings with bcs passives and a supply below 3.6 V.

Cause
-----

Int1 integrates the difference between the stream's current and the bridge's current into C1, so its ramp in each state scales with 1/(R_fb·C1), and bcs passives shorten R_fb·C1 (tt_bcs reads 1.22 times the swing of tt). The supply adds to it: the ramp in a state where stream and bridge agree carries (G·VIO − PVDD)/R_fb, which is 0.6 V/R_fb at 3.0 V and nearly zero at 3.6 V, so ff_hot_3v0 (bcs and 3.0 V) swings furthest and ss_cold_3v6 (wcs and 3.6 V) least. The locked corners pair bcs passives with 3.6 V (ff_cold) and 3.0 V with wcs passives (ss_hot), so neither case is in CI.

Int1's OTA does not slew at these crossings: the 10 kHz difference between its virtual grounds stays under 1 µV and their mean difference under 0.005 mV, well inside the 20 µV and 1 mV of ``int1_vg_10k`` and ``int1_vg_mean``, and the bridge holds two edges per stream period. So the miss is of the swing budget, which keeps headroom for the OTA, and not yet of the loop's linearity. Ripple rejection at ff_hot_3v0, 55.66 dB, has the least margin of any corner run so far.

Fix
---

Not made yet. The swing falls with C1: 20 pF, with int2's input resistors at 29 kΩ so that the loop's transfer stays the same, would bring ff_hot_3v0 to about 0.81 V, and 21 pF to about 0.77 V, at a third more cmim area in int1 and a new layout. The item is open on ``signoff/pending`` (``int1_swing_crossings``); the crossings are outside CI, so no row of CI holds it.
