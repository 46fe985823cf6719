Int1 hold switches and resistor row
===================================

The redraw of celda_int1 added the four hold switch devices and made each R_in and R_fb unit four times its area (Ripple rejection under mismatch). Two arrangements lost phase margin before the one that was kept.

What happened
-------------

In the first cut the NMOS switches sat beside the OTA's output devices in the NMOS row and the PMOS switches beside them in the PMOS row, mirrored about the input pair, and each unit was one rppd segment 4 µm wide and 353.25 µm long. ``signoff run signoff/celda_int1.toml`` passed, but ota_pm fell by 4.6 to 8.0°. Moving the switches to the ends of the top capacitor row recovered part of it, and the int1 common-mode port estimate of the OTA stability testbench was still about 5° down.

Cause
-----

Beside the OTA, the plate nets platep and platen had to reach the capacitor rows from below. The placer gave them neighbouring Metal4 risers across the whole resistor row, and their coupling rose from 100 to 168 fF, which loads the differential output twice. The 353 µm segments had also doubled the height of the resistor row, and with it the length of every riser that crosses it (vgp, vgn, outp, outn, x1p, x1n and the sense node vcs). In the extraction vcs lost most of a 47 fF coupling to vgp and gained about 23 fF to ground. Vg follows the output common mode through C1, so that coupling had acted as extra bypass of the sense divider. Removing the switch devices from the extracted netlist moved int1's margins by 0.3° or less, so the devices themselves are not the cause.

Fix
---

Each unit is now two segments of 4 by 176.5 µm in series, side by side in the row. The segments keep the row 177 µm high, the unit stays 22.91 kΩ at tt (four heads of 8.75 Ω, as the two heads of 17.5 Ω of the 2 µm unit), and the interdigitation and its dummies follow the units as before. The switches are a row of their own above the capacitors, where their drains meet the plates in the channel that the capacitor row already uses. The cell is 357 × 539 µm.

.. list-table:: ota_pm of ``signoff/celda_int1.toml`` (°, extracted int1)
   :header-rows: 1

   * - Layout
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - commit d7d3685, no switches, 2 µm units
     - 82.73
     - 87.84
     - 75.49
     - 77.74
   * - switches beside the OTA, 353.25 µm units
     - 75.21
     - 79.85
     - 70.92
     - 70.59
   * - switches in the top capacitor row, 353.25 µm units
     - 78.93
     - 83.69
     - 73.57
     - 74.10
   * - switches in a row of their own, two 176.5 µm segments (kept)
     - 79.92
     - 84.77
     - 74.80
     - 74.87

.. list-table:: OTA stability testbench, int1 network (°, extracted int1)
   :header-rows: 1

   * - Figure
     - Layout
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - differential margin
     - commit d7d3685
     - 80.42
     - 84.78
     - 83.46
     - 75.12
   * - differential margin
     - kept
     - 77.16
     - 81.52
     - 80.38
     - 71.97
   * - common-mode port estimate (row ota_cm_pm)
     - commit d7d3685
     - 65.29
     - 68.50
     - 68.31
     - 61.42
   * - common-mode port estimate (row ota_cm_pm)
     - kept
     - 61.48
     - 64.83
     - 64.59
     - 57.51

Every figure was run on 2026-12-24, the kept layout on commit bc74d93 with ``signoff run signoff/celda_int1.toml`` and ``signoff sim signoff/celda.toml ota --corner tt,ss_hot,ss_cold,ff_cold``. The first two layouts were working trees of that day. The kept layout leaves 3 to 4° of the common-mode estimate and 3° of the differential margin below the earlier cell, and int1's margins still stand at least 12° above the 45° of their rows. The vcs coupling is set by where the placer puts the risers, so after any change of the rows you should compare ota_cm_pm with the table above.
