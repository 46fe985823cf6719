Short and long whole-loop records
=================================

The whole-loop records of CI are short (tone 125 µs with half a tone period measured, psrr and quiet 150 µs with one ripple period, loop 75 µs, idle 50 µs since commit ca82eea and 75 µs before). ``make compare`` (``scripts/compare.tcl``) runs each of them once more with a long record at tt and ss_hot, at the same 2 ns maximum step and reltol 1e-4, on the netlist that CI runs (int1 extracted, every other block from its schematic).

Long records: tone 225 µs (one tone period, 25 to 225 µs), psrr 250 µs (two ripple periods, 50 to 250 µs), idle 150 µs (mean over 50 to 150 µs), loop 150 µs (window 25 to 125 µs).

Runs of 2026-12-23
------------------

The long records below were run on 2026-12-23 by ``make compare`` on commit 6ccc0be (C1 = 15 pF, the comparator's regeneration capacitance, the bridge's Schottky clamps): the tt runs by ``make compare``, which was then stopped before its short runs, and the ss_hot runs by ``tclsh scripts/compare.tcl -runs tone_long:ss_hot,psrr_long:ss_hot,idle_long:ss_hot,loop_long:ss_hot``. The short records are the CI run's, which the README names, on the same netlists. Every long run reached the end of its record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Short record (CI)
     - Long record
     - Short minus long
     - Accepted
   * - tone efficiency_pct
     - tt
     - 88.16 (25 to 125 µs)
     - 87.173 (25 to 225 µs)
     - +0.99 points
     - 1.0 point
   * - tone efficiency_pct
     - ss_hot
     - 86.21 (25 to 125 µs)
     - 85.445 (25 to 225 µs)
     - +0.76 points
     - 1.0 point
   * - tone gain_db
     - tt
     - 8.943
     - 8.9484
     - −0.005 dB
     - 0.02 dB
   * - tone gain_db
     - ss_hot
     - 8.944
     - 8.9486
     - −0.004 dB
     - 0.02 dB
   * - tone edges_per_period
     - tt, ss_hot
     - 2.000
     - 2.000
     - none
     - the same count
   * - psrr psrr_db
     - tt
     - 61.34 (50 to 150 µs)
     - 61.753 (50 to 250 µs)
     - −0.41 dB
     - 0.5 dB
   * - psrr psrr_db
     - ss_hot
     - 57.12 (50 to 150 µs)
     - 57.388 (50 to 250 µs)
     - −0.27 dB
     - 0.5 dB
   * - psrr int1_swing_v
     - tt
     - 0.741
     - 0.741
     - 
     - 
   * - idle idd_ma
     - tt
     - 1.1876
     - 1.1877
     - −0.01%
     - 1%
   * - idle idd_ma
     - ss_hot
     - (not a CI row)
     - 1.3165
     - 
     - 
   * - loop pm_deg
     - tt
     - 44.41
     - 44.44 (crossover 233.7 kHz)
     - −0.03 deg
     - 1 deg
   * - loop pm_deg
     - ss_hot
     - 49.62
     - 50.13 (crossover 203.9 kHz)
     - −0.51 deg
     - 1 deg

Every difference lies inside its accepted bound, so the short records of CI stand for the long ones at tt and ss_hot on the final netlists. The efficiency at tt uses 0.99 of its 1.0 point, the largest share of any bound. ss_cold and ff_cold were not run long.

Efficiency over half a tone period depends on which half is taken (the earlier comparison below found 85.39 to 86.99% for four half periods on one ss_hot record), so the short record reads high by up to about 1 point; the full-period figure is the one to quote as a design value. The row's limit is 80%, more than 5 points below every short figure.

Ripple records with the trapezoidal rule and the inductor start current
------------------------------------------------------------------------

On commit ca82eea (the trapezoidal rule and KLU for the whole loop, the inductors starting at the receiver's current) the long psrr records were run again by ``tclsh scripts/compare.tcl -runs psrr_long:tt,psrr_long:ss_hot`` (250 µs, every run to its end with 2.000 edges). Windows of one ripple period on the same record:

.. list-table::
   :header-rows: 1

   * - Window
     - tt
     - ss_hot
   * - 50 to 150 µs (CI's window)
     - 62.288 dB
     - 57.626 dB
   * - 150 to 250 µs
     - 62.114 dB
     - 57.696 dB
   * - 50 to 250 µs (the long figure)
     - 62.202 dB
     - 57.661 dB
   * - 40 to 140 µs
     - 62.166 dB
     - 57.738 dB
   * - 30 to 130 µs
     - 61.752 dB
     - 55.111 dB

CI's window now reads within 0.09 dB of the long figure at both corners, where the records that started with no inductor current read 0.41 dB (tt) and 0.27 dB (ss_hot) low (the table above; Inductor start current, under ``doc/notes``). A window from 30 µs is still 2.5 dB off at ss_hot, so the 50 µs of settling stay. The long figures moved from 61.753 to 62.202 dB at tt and from 57.388 to 57.661 dB at ss_hot; these records differ from the earlier ones in both the start and the integration method, and the hand runs in the Whole-loop cost note put the method's share at 0.12 dB or less.

Comparison of 2026-12-22
------------------------

An earlier comparison was made on commit c1d8593, with 5 pF in int1, int1's R_in and R_fb still from 1 µm units, the loop's injection tones at 60 to 220 kHz, and long psrr windows of one ripple period. At ss_hot it gave: tone efficiency 86.924 short against 86.149 long (+0.78 points), gain 8.9461 against 8.9493 dB, 2.000 edges on both, PSRR 56.696 dB short against 56.87 to 56.97 dB over three windows of the long record (−0.27 dB at most), idle 0.78301 against 0.78317 mA, loop margin 50.76 against 50.78°. At tt only idle compared (0.78566 against 0.78632 mA), because the tone, psrr and loop decks stopped with "timestep too small" there at that time.

Common-mode ringing at the start of the window
----------------------------------------------

The filter's common mode, (LOADP + LOADN)/2, projected onto 40 kHz over 25 us, on the quiet record at tt (150 us, the psrr deck with the ripple off): 2.99 mV from 0 to 25 us, 1.83 mV from 25 to 50 us, 1.38 mV from 50 to 75 us and 0.78 mV from 100 to 125 us, a decay of about 80 us as expected for Q near 10. On the tone record at ss_hot the same projection reads 4.2 to 5.2 mV in every 25 us from 0 to 150 us, with no decay: the common mode there is driven by the tone and the edges, and any start ringing is below it. On the psrr record the common mode carries half the supply ripple (50 mV at 10 kHz), which hides a 40 kHz ring of this size.
