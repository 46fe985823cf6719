Int1 hold switches and resistor row
===================================

The redraw of celda_int1 added the four hold switch devices and made each R_in and R_fb unit four times its area (Ripple rejection under mismatch). Two arrangements lost phase margin, and the third at first let supply ripple into one virtual ground, before the one that was kept.

What happened
-------------

In the first cut the NMOS switches sat beside the OTA's output devices in the NMOS row and the PMOS switches beside them in the PMOS row, mirrored about the input pair, and each unit was one rppd segment 4 µm wide and 353.25 µm long. ``signoff run signoff/celda_int1.toml`` passed, but ota_pm fell by 4.6 to 8.0°. Moving the switches to the ends of the top capacitor row recovered part of it, and the int1 common-mode port estimate of the OTA stability testbench was still about 5° down.

Cause
-----

Beside the OTA, the plate nets platep and platen had to reach the capacitor rows from below. The placer gave them neighbouring Metal4 risers across the whole resistor row, and their coupling rose from 100 to 168 fF, which loads the differential output twice. The 353 µm segments had also doubled the height of the resistor row, and with it the length of every riser that crosses it (vgp, vgn, outp, outn, x1p, x1n and the sense node vcs). In the extraction vcs lost most of a 47 fF coupling to vgp and gained about 23 fF to ground. Vg follows the output common mode through C1, so that coupling had acted as extra bypass of the sense divider. Removing the switch devices from the extracted netlist moved int1's margins by 0.3° or less, so the devices themselves are not the cause.

With the switches in a row of their own (below), the own row ota_psrr of the ota_supply testbench read 78.58 to 78.89 dB over 30 samples at tt, with a sigma of 0.08 dB, against 93.8 to 99.0 dB before. A spread that small points to a path that does not depend on mismatch.

Cause of the supply path
------------------------

The switch PMOS bodies brought AVDD into the channel above the capacitors. The placer put AVDD's new riser 0.72 µm beside vgn's riser, all the way from the PMOS row to the switch row, and the extraction gave 37.7 fF from AVDD to vgn against 2.5 fF to vgp. At 10 kHz that couples about 2.4 nA per volt of ripple into one virtual ground, against the stream's 21.8 µA per volt, which is 79 dB. Tying holdb to a quiet source instead of AVDD changed nothing, so the gates are not the path.

Fix
---

Each unit is now two segments of 4 by 176.5 µm in series, side by side in the row. The segments keep the row 177 µm high, the unit stays 22.91 kΩ at tt (four heads of 8.75 Ω, as the two heads of 17.5 Ω of the 2 µm unit), and the interdigitation and its dummies follow the units as before. The switches are a row of their own above the capacitors, where their drains meet the plates in the channel above the top capacitor row. The row placer can now give a net a fixed riser lane (``rows::lane``), and AVDD runs up at the right edge of the cell, outside every row. AVDD then couples 2.8 fF to vgn and 5.7 fF to vgp, and ota_psrr reads 91.8 to 108.0 dB over the 30 samples. The cell is 361 × 540 µm.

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
   * - switches in a row of their own, two 176.5 µm segments, AVDD at the edge (kept)
     - 80.33
     - 85.27
     - 74.84
     - 75.25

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
     - 77.59
     - 82.02
     - 80.81
     - 72.32
   * - common-mode port estimate (row ota_cm_pm)
     - commit d7d3685
     - 65.29
     - 68.50
     - 68.31
     - 61.42
   * - common-mode port estimate (row ota_cm_pm)
     - kept
     - 60.86
     - 64.24
     - 64.00
     - 56.87

Every figure was run on 2026-12-24, the kept layout on commit 3fb8ad5, with ``signoff run signoff/celda_int1.toml`` and ``signoff sim signoff/celda.toml ota --corner tt,ss_hot,ss_cold,ff_cold``. The other layouts were working trees of that day. The kept layout leaves 4 to 5° of the common-mode estimate and 3° of the differential margin below the earlier cell, and int1's margins still stand at least 12° above the 45° of their rows. The vcs coupling is set by where the placer puts the risers, so after any change of the rows you should compare ota_cm_pm with the table above and check that ota_psrr still spreads with the samples.
