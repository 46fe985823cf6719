Int1 swing after the redraw
===========================

What happened
-------------

The psrr run at ss_hot on commit 3fb8ad5 (int1 with hold switches and R_in and R_fb units of four times the area) reached its end with 57.45 dB and 2.000 edges per stream period, but int1's differential output peaked at 0.8091 V, above the 0.8 V of own row int1_swing. The same run on commit d7d3685 gave 0.7631 V. Under the eight mismatch samples of ``make psrr-mismatch`` the peak was 0.797 to 0.817 V.

Cause
-----

In the record of 3fb8ad5 each bridge edge follows its stream edge 21 ns later than in d7d3685 (337 against 316 ns after a rising stream edge), while int1's slopes are unchanged, so int1 ramps 21 ns longer before the bridge answers and its peak is 46 mV higher. Four runs of the same deck, each with one part of the netlist swapped, isolate the cause:

.. list-table:: int1_swing_v in the psrr run at ss_hot (2026-12-24)
   :header-rows: 1

   * - Netlist
     - int1_swing_v
   * - commit d7d3685
     - 0.7631
   * - commit 3fb8ad5
     - 0.8091
   * - 3fb8ad5 with int2 and int3 without hold switches
     - 0.8091
   * - 3fb8ad5 with int1 of d7d3685
     - 0.7631
   * - 3fb8ad5 with int1's hold switches removed from its extraction
     - 0.8092
   * - 3fb8ad5 with int1's resistor segments at 2 by 88.39 µm (same resistance, the old area)
     - 0.7638

The rppd model gives each segment an area capacitance to its body, so the four-fold area turns the R_fb string into an RC line of about 0.77 pF. Its mean delay, RC/2, grows from about 13 to 53 ns, and the bridge's current reaches the virtual grounds that much later. The hold switches and the new wiring do not move the swing.

Fix
---

The larger units stay, because they cut the spread of ripple rejection under mismatch from 3.33 to 0.72 dB. C1 is raised from 15 to 18 pF per side instead, and the swing scales as 1/C1. Int2's input resistors fall by the same 15/18, so R_fb·C1·R_in2·C2, and with it the loop's transfer, crossover and margin, stay as they were. Each input resistor of int2 is two rppd segments of 1 by 62.07 µm, 16.02 kΩ each at tt with their heads, 32.03 kΩ per side. The 74.54 µm segments they replace read 19.22 kΩ in the kit's model, not the 19.335 kΩ of their comment, because that figure left out the model's width offset, so the scaling starts from the model's value. In the layout each side of C1 is sixteen cmim units of 27.37 µm in four rows of the same common centroid (Integrating capacitor units at the generator's limit), and the cell grows from 361 × 540 to 361 × 571 µm.

Int2's input current at int1's peak swing is unchanged, because the swing and the resistance fall together. The ota testbench budgets that current at the row's 0.4 V per side, though, so its demand rises by the int2 share and int1_source falls by about 5%.

The figures below were run on 2026-12-24 on commit dd0c4bc, with int1 extracted and the other blocks from their schematics. The earlier figures are those of commit 3fb8ad5.

.. list-table:: Figures of commit dd0c4bc against commit 3fb8ad5
   :header-rows: 1

   * - Row
     - Commit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - int1_swing (V)
     - 3fb8ad5
     - 0.8076
     - 0.8091
     -
     - 0.7663
   * - int1_swing (V)
     - dd0c4bc
     - 0.6839
     - 0.6847
     - 0.6563
     - 0.6503
   * - psrr_10k (dB)
     - 3fb8ad5
     - 61.73
     - 57.45
     -
     - 65.96
   * - psrr_10k (dB)
     - dd0c4bc
     - 61.90
     - 57.49
     - 58.02
     - 66.15
   * - model_match (dB)
     - 3fb8ad5
     - +2.32
     -
     -
     - +3.09 (missed)
   * - model_match (dB)
     - dd0c4bc
     - +2.11
     - +0.31
     - +0.49
     - +2.98
   * - ota_pm (°)
     - 3fb8ad5
     - 52.70
     - 55.76
     - 56.01
     - 49.08
   * - ota_pm (°)
     - dd0c4bc
     - 52.70
     - 55.75
     - 56.01
     - 49.08
   * - ota_cm_pm (°)
     - 3fb8ad5
     - 60.86
     - 64.24
     - 64.00
     - 56.87
   * - ota_cm_pm (°)
     - dd0c4bc
     - 60.68
     - 64.10
     - 63.85
     - 56.64
   * - int1_source
     - 3fb8ad5
     - 2.209
     - 2.574
     - 1.912
     - 1.988
   * - int1_source
     - dd0c4bc
     - 2.090
     - 2.432
     - 1.806
     - 1.885
   * - ota_pm of the drawn int1 (°)
     - 3fb8ad5
     - 80.33
     - 85.27
     - 74.84
     - 75.25
   * - ota_pm of the drawn int1 (°)
     - dd0c4bc
     - 79.02
     - 83.79
     - 74.66
     - 73.98
   * - loop_pm (°)
     - dd0c4bc
     - 44.00
     - 49.02
     - 48.59
     - 36.19

Every psrr run gave 2.000 edges per stream period, at most 0.53 µV at 10 kHz between int1's virtual grounds and 0.002 mV of mean difference. The commands were ``signoff run signoff/celda_int1.toml`` (SIGNOFF PASS, its layout fault caught by LVS), ``signoff sim signoff/celda.toml psrr``, ``ota`` and ``loop`` at the corners in the table, and ``signoff sim signoff/celda.toml trim --corner tt``, which met every trim row (trimmed offset −0.72 to 0.77 mV over the 30 samples, steps 1.563 to 1.588 mV). The swing came out at 0.684 V, a little above the 0.673 V that 1/C1 alone predicts. The psrr run under mismatch (``make psrr-mismatch``) was not repeated.

The earlier figures at ff_cold and model_match at tt come from psrr runs of commit 4a34b19 on the same day, whose int1, int2 and layout are those of 3fb8ad5 and which gave the same 0.8076 V and 61.73 dB at tt. At ff_cold that commit misses model_match by 0.09 dB, with the transistor loop 3.09 dB below the model. The change brings it to 2.98 dB, which meets the row with only 0.02 dB to spare, so you should watch model_match at ff_cold after any change of the loop filter.
