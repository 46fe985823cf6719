Short and long whole-loop records
=================================

The whole-loop records of CI are short (tone 125 us with half a tone period measured, psrr and quiet 150 us with one ripple period, loop and idle 75 us). ``make compare`` (``scripts/compare.tcl``) runs each of them once more with a long record at tt and ss_hot, at the same 2 ns maximum step and reltol 1e-4, on the netlist that CI runs (extracted int1). The figures below come from one such run on the working tree of 2026-12-22: the netlist of commit c1d8593, with int1's R_in and R_fb still built from 1 um units and the loop's injection tones at 60, 100, 140 and 220 kHz, and with the ripple window and the edge count described in the notes Settling of the shortened ripple records and Bridge edges counted in a fixed window. The later changes (2 um resistor units in int1, injection tones at 100 to 340 kHz) were not compared again.

Long records: tone 225 us (one tone period, 25 to 225 us), psrr 225 us (windows of one ripple period as listed), idle 150 us (mean over 50 to 150 us), loop 150 us (window 25 to 125 us).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Short record
     - Long record
     - Difference
     - Accepted
   * - tone efficiency_pct
     - ss_hot
     - 86.924 (25 to 125 us)
     - 86.149 (25 to 225 us)
     - +0.78 points
     - 1.0 point
   * - tone gain_db
     - ss_hot
     - 8.9461
     - 8.9493
     - −0.003 dB
     - 0.02 dB
   * - tone edges_per_period
     - ss_hot
     - 2.000
     - 2.000
     - none
     - the same count
   * - psrr psrr_db
     - ss_hot
     - 56.696 (50 to 150 us)
     - 56.97, 56.94, 56.87 (75 to 175, 100 to 200, 125 to 225 us)
     - −0.27 dB at most
     - 0.5 dB
   * - idle idd_ma
     - tt
     - 0.78566
     - 0.78632
     - −0.08%
     - 1%
   * - idle idd_ma
     - ss_hot
     - 0.78301
     - 0.78317
     - −0.02%
     - 1%
   * - loop pm_deg
     - ss_hot
     - 50.76 (crossover 210.5 kHz)
     - 50.78 (crossover 210.4 kHz)
     - −0.02 deg
     - 1 deg

Efficiency over half a tone period depends on which half is taken: on the long ss_hot record it reads 86.92, 86.59, 86.99 and 85.39% for the half periods that start at 25, 50, 75 and 125 us, against 86.15% over the whole period. The short record therefore reads up to 0.8 points high. This is accepted (1.0 point) because the row's limit is 80% and the short figure lies more than 6 points above it; the full-period figure is the one to quote as a design value.

The long psrr record was written from the ripple deck before it saved the stream, so its post (which now counts bridge edges against the stream) failed in this run. Its PSRR was taken by hand from the same record with ``measure::fourier`` over the windows above; over 25 to 125 us, the old window, it gives 43.96 dB.

What did not compare
--------------------

At tt the tone, psrr and loop decks stop with "timestep too small" (Whole-loop time step, under ``doc/notes``) at 20.58, 49.40 and 70.26 us, at the same time in the short and the long record, so only idle compares there. ss_cold and ff_cold were not run long.

Common-mode ringing at the start of the window
----------------------------------------------

The filter's common mode, (LOADP + LOADN)/2, projected onto 40 kHz over 25 us, on the quiet record at tt (150 us, the psrr deck with the ripple off): 2.99 mV from 0 to 25 us, 1.83 mV from 25 to 50 us, 1.38 mV from 50 to 75 us and 0.78 mV from 100 to 125 us, a decay of about 80 us as expected for Q near 10. On the tone record at ss_hot the same projection reads 4.2 to 5.2 mV in every 25 us from 0 to 150 us, with no decay: the common mode there is driven by the tone and the edges, and any start ringing is below it. On the psrr record the common mode carries half the supply ripple (50 mV at 10 kHz), which hides a 40 kHz ring of this size.
