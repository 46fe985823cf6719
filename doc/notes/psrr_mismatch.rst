Ripple rejection under mismatch
===============================

``make psrr-mismatch`` runs the psrr bench at ss_hot (3.0 V, 85 °C, wcs passives) on the CI netlist (extracted int1) without mismatch and under five fixed-seed mismatch samples, outside CI. Run on 2026-12-22 on the working tree of that day (ripple window 50 to 150 us, R_in and R_fb still from 1 um units): 56.70 dB without mismatch, and 54.07 to 57.68 dB over the five samples (sigma 1.48 dB), two of them below the 55 dB of psrr_10k. Every sample kept 2.000 bridge edges per stream period.

Cause
-----

The ripple that mismatch lets through enters at int1, where the loop does not suppress it. The bridge outputs carry half the battery ripple in common mode, and R_fb takes it to int1's virtual grounds; a mismatch ε between the two R_fb strings turns it into a differential current, which the loop treats as stream. Referred to the stream, that is ε/6 per volt of battery ripple (half the ripple, times R_in/R_fb), and at the load 0.934 · 3 · ε/6, so ε = 0.3% alone gives about 57 dB.

A scratch copy of the ota_supply bench that also ripples the bridge common mode (its 1 F bridge capacitors returned to an AC source at half the battery ripple) ran at ss_hot under 30 fixed-seed samples: int1's rejection of AVDD ripple, stream gain over ripple gain, stays at 91.7 dB or more, while that of the bridge common mode spreads from 65.1 to 117.7 dB. 65.1 dB referred to the stream is 56 dB at the load, the same size as the loop's own rejection at ss_hot, so the two together reach the 54 dB seen in the whole loop. The common-mode path is the one that mismatch opens; the OTA's supply rejection (own row ota_psrr) is not.

Fix
---

R_in and R_fb are now built from 2 um wide units, 177.02 um long for the same 22.9 k (checked by hand at tt against the 1 um unit: 22.91 k both), so each string has four times the area; the cell grows from 958 x 309 um to 958 x 384 um. Run by hand on the new extraction: celda_int1's own configuration passes DRC, LVS, ota_pm and its layout fault; every trim row is met (step 1.581 to 1.587 mV over the corners, 1.582 to 1.587 mV over 30 samples); the scratch bench's rejection of the bridge common mode at ss_hot rises from 65.1 to 71.6 dB at the worst of 30 samples.

The ota_supply bench now ripples the bridge common mode with AVDD and prints int1's rejection of the battery ripple through both paths, held by the own row int1_battery_rejection (at least 70 dB over 30 samples, which keeps this path 6 dB under the 55 dB of psrr_10k at the load): 71.52 dB at the worst of 30 samples at tt.

``make psrr-mismatch`` run again after the change (2026-12-22, the same five seeds): 56.62 dB without mismatch and 55.17 to 57.73 dB over the samples (sigma 1.09 dB), every sample at 55 dB or more and 2.000 edges per period. The worst sample has only 0.17 dB to spare, so ss_hot under mismatch stays the corner with the least PSRR margin.

``make psrr-mismatch`` run again on 2026-12-23 on commit 4763889 (int1 extracted, C1 = 15 pF, the whole loop by the trapezoidal rule with KLU, the inductors started at the receiver's current, the rail clamps as one instance with m=6 each, which was later taken back because it stopped the psrr run at ff_cold at its start (Whole-loop cost note); the same five seeds): 57.66 dB without mismatch and 55.11 to 58.32 dB over the samples (58.21, 55.11, 58.32, 57.91, 58.31; sigma 1.39 dB), every sample at 55 dB or more with 2.000 edges per period. Sample 2 is again the worst, with 0.11 dB to spare. The earlier runs of 2026-12-23 (54.79 dB for sample 2) were made while the inductors started with no current, which made the 50 to 150 us window read low at ss_hot (Inductor start current note). Under mismatch the mean difference between int1's virtual grounds is -1.95 to 3.28 mV, int1's own input offset; the int1_vg_mean row holds it within 1 mV only without mismatch, where slewing is what would move it. The run exits with an error because model_match has no figure until the model is built.

Units of four times the area
----------------------------

Eight fixed-seed samples at ss_hot still spread from 55.10 to 58.43 dB with the 2 µm units, so each 22.9 k unit is now two rppd segments of 4 by 176.5 µm in series, four times the area of the 2 µm unit for the same resistance, interdigitated with dummies as before (Int1 hold switches and resistor row). ``make psrr-mismatch`` was run on commit 3fb8ad5 on 2026-12-24 (int1 extracted, with its hold switches released, and ``PSRR_JOBS=3``). The figures are in the table.

.. list-table:: psrr bench at ss_hot, int1 extracted, 2 µm units (commit d7d3685) and four-times units (commit 3fb8ad5)
   :header-rows: 1

   * - Sample
     - psrr_db, 2 µm units
     - psrr_db, four-times units
     - int1_swing_v, four-times units
   * - no mismatch
     - 57.762
     - 57.452
     - 0.8091
   * - 1
     - 58.294
     - 57.541
     - 0.8097
   * - 2
     - 55.108
     - 57.560
     - 0.8170
   * - 3
     - 58.403
     - 57.245
     - 0.8098
   * - 4
     - 57.883
     - 57.791
     - 0.8128
   * - 5
     - 58.269
     - 57.905
     - 0.8134
   * - 6
     - 56.376
     - 57.314
     - 0.7971
   * - 7
     - 58.427
     - 57.964
     - 0.7975
   * - 8
     - 55.755
     - 57.685
     - 0.8049

The column for the 2 µm units comes from ``make psrr-mismatch`` on commit d7d3685 on 2026-12-24 in a folder of its own (``PSRR_JOBS=4``), with the same eight seeds: 55.108 to 58.427 dB (sigma 1.35 dB), 57.762 dB without mismatch. With the four-times units the samples spread from 57.245 to 57.964 dB, 0.72 dB (sigma 0.26 dB) against the 3.33 dB of the 2 µm units, and the worst sample keeps 2.2 dB above the 55 dB of psrr_10k. Every sample kept 2.000 bridge edges per stream period. The run exits with an error because int1's swing misses its 0.8 V budget at ss_hot on this commit, with and without mismatch (Int1 swing after the redraw). On the same commit the own row int1_battery_rejection of the ota_supply testbench reads 80.1 to 101.7 dB over its 30 samples at tt, against 71.3 to 98.1 dB in the CI run of commit d76ccad.

With C1 at 18 pF and int2's and int3's input resistors scaled
---------------------------------------------------------------

``make psrr-mismatch`` with the same eight seeds was run on 2026-12-24 on commit 00a688e (C1 = 18 pF, int2 at 32.03 kΩ) and on the netlists of commit 7fe6572 (int2 at 48.05 kΩ, int3 at 96.13 kΩ), each in a folder of its own with ``PSRR_JOBS=4`` and int1 extracted.

.. list-table:: psrr_db at ss_hot under mismatch
   :header-rows: 1

   * - Sample
     - 00a688e
     - 7fe6572
   * - 1
     - 57.023
     - 57.062
   * - 2
     - 57.333
     - 57.322
   * - 3
     - 57.284
     - 57.199
   * - 4
     - 57.787
     - 57.891
   * - 5
     - 57.815
     - 57.827
   * - 6
     - 56.896
     - 56.726
   * - 7
     - 57.500
     - 57.524
   * - 8
     - 56.820
     - 56.784

The samples spread over 1.00 dB on 00a688e and 1.17 dB on 7fe6572, and the worst sample lies 1.73 dB above the 55 dB of psrr_10k. The scaling moves single samples by −0.17 to +0.10 dB. The spread was already wider than on 3fb8ad5 (0.72 dB) on 00a688e, before the scaling. Every sample kept 2.000 bridge edges per stream period. On 7fe6572 the testbench's post stopped after int2's figures, because the decks had been written before the testbench saved int3's nodes, so its figures were read by running the post again on each sample's record without the int3 figure.
