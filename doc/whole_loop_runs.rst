Whole-loop runs outside CI
==========================

CI runs the ripple testbench at 10 kHz of ripple and 65% duty. The loop must also reach the end of its record, keep two bridge edges per stream period and recover, with the ripple anywhere from 1 to 20 kHz, with the duty anywhere from 10 to 90%, and after the stream has driven it into clipping. The runs below check a few such cases by hand. They are make targets, run outside CI, on the netlist that CI runs (int1 extracted, every other block from its schematic, 2 ns maximum step, reltol 1e-4).

Every figure below comes from runs on commit 6ccc0be, whose netlists are those of the CI run named in the README.

Other ripple frequencies and duties
-----------------------------------

``make variations`` runs the psrr testbench with signoff's ``--at``, which sets a parameter of the deck for one run:

::

    signoff sim signoff/celda.toml psrr --corner tt --at ripple_hz=1e3,20e3 --out build/variations/ripple
    signoff sim signoff/celda.toml psrr --corner ff_cold --at duty=0.1,0.9 --out build/variations/duty

The ripple window stays at 50 to 150 µs. It holds one whole period at 10 and 20 kHz, so ``psrr_db`` is measured there. At 1 kHz it holds a tenth of a period, and ``scripts/ripple_post.tcl`` then prints no ripple figure (it reads the ripple frequency of the run and measures ripple components only when the window holds whole periods); the edge count and int1's swing are still measured. The duty runs take the corner where the supply is highest and the bridge out-drives the stream furthest, ff_cold, and the ends of the duty range that the specification asks for here.

Run on 2026-12-23 on commit 6ccc0be as four separate ``signoff sim`` commands, one ``--at`` value each and its own ``--out`` folder, so that they ran side by side; ``make variations`` runs the same four in two commands. Every run reached the end of its 150 µs record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple
     - Duty
     - psrr_db
     - edges_per_period
     - int1_swing_v
     - int1_vg_10k_uv (at the ripple frequency)
     - int1_vg_mean_mv
   * - tt
     - 1 kHz
     - 65%
     - not measured (a tenth of a period in the window)
     - 2.000
     - 0.676
     - not measured
     - 0.0017
   * - tt
     - 20 kHz
     - 65%
     - 44.94
     - 2.000
     - 0.742
     - 1.37
     - 0.0027
   * - ff_cold
     - 10 kHz
     - 10%
     - 58.78
     - 2.000
     - 0.673
     - 0.75
     - −0.003
   * - ff_cold
     - 10 kHz
     - 90%
     - 59.36
     - 2.000
     - 0.672
     - 1.05
     - 0.003

For comparison, the CI run named in the README gives 61.34 dB at tt and 65.26 dB at ff_cold at 10 kHz and 65% duty.

The loop keeps two bridge edges per stream period and int1 stays inside its swing budget in every case. At 20 kHz of ripple the rejection is 16.4 dB below that at 10 kHz: below the zeros at 55 kHz the loop gain falls with the cube of frequency, 18 dB per octave. The specification holds ripple rejection at 10 kHz only (psrr_10k), so 44.94 dB at 20 kHz is a figure for the datasheet and not a miss. At 10 and 90% duty the rejection at ff_cold stays above 58 dB. Ripple at 1 kHz was not measured in dB here: the window would need 1 ms of record, which the model is for (psrr_1k, not built).

Recovery from clipping
----------------------

``make clipping`` runs ``benches/clipping.sp`` at ss_cold, the corner with the least current in the OTAs. The stream (``scripts/stream.tcl`` in its ``steps`` mode) holds 50% duty for 30 µs, steps to 98% duty for 20 µs, which drives the loop far past full scale so that every integrator clips, and steps back to 50% for 40 µs. ``scripts/clipping_post.tcl`` prints the bridge edges per stream period during the overload (``edges_overload``), the peak differential output of each integrator (``int1_peak_v`` to ``int3_peak_v``), the time from the step back to the first stream period from which every later period holds two bridge edges (``recovery_us``), the integrators' outputs over the last 10 µs and the mean load voltage there.

::

    signoff sim signoff/celda.toml clipping --corner ss_cold --out build/clipping

Run on 2026-12-23 on commit 6ccc0be (int1 extracted, 90 µs record, 2 ns maximum step), the run reached its end:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``edges_overload`` (35 to 50 µs, 98% duty)
     - 0.000: the bridge holds one state, the loop is clipped
   * - ``int1_peak_v``, ``int2_peak_v``, ``int3_peak_v``
     - 2.518, 2.396 and −2.225 V
   * - ``recovery_us``
     - 10.00: two bridge edges in every stream period from four carrier periods after the step back
   * - ``int1_end_v``, ``int2_end_v``, ``int3_end_v`` (last 10 µs, largest magnitude)
     - −0.621, −0.946 and −0.404 V
   * - ``load_end_mv`` (mean over the last 10 µs)
     - 17.09 mV

In overload int1 clips at about 2.5 V differential, far past its 0.8 V budget for linear operation, and int2 and int3 stop at about 2.4 and 2.2 V. With the shared OTA's output stage of eight bias units (Slewing first integrator, under ``doc/notes``), int2's outputs source their clamp current and int3's input, and the loop follows the stream edge for edge again 10 µs after the stream returns to 50% duty. Int1 is not clamped between its outputs. The integrators end within their linear range and the load within 17 mV of zero, still settling from the step. The run is outside CI and no row holds it.
