CELDA datasheet
===============

CELDA is a closed-loop class-D driver for a 16 Ω earpiece receiver, built as analog IP in IHP SG13G2. You feed it your chip's 1.2 V differential PWM audio stream at a 400 kHz carrier, and it drives the receiver in bridge-tied load from a 3.0 to 3.6 V battery. The stream and both bridge outputs are summed through resistors at the virtual grounds of the first of three cascaded integrators, so the gain is set by a resistor ratio (G = 3.0) and by the stream rail VIO, and battery ripple is suppressed by the loop gain. A sequencer powers the amplifier up and down from EN, and a stream watchdog mutes the bridge when the stream stops.

Block diagram
-------------

::

    INP,INN ─R_in─┐                       ┌─ int2 ─ int3 ─ comparator ─┬─ driver A ─ leg A ─ OUTA ─ L,C ─┐
    (1.2 V PWM)   ├─ int1 (OTA, 18 pF) ───┘  (series-RC zeros)          └─ driver B ─ leg B ─ OUTB ─ L,C ─┤ 16 Ω
    OUTA,OUTB ─R_fb┤        ▲ hold                                              ▲ enable                  │
    trim DAC ─────┘        │                                                   │                          ┘
                   stream watchdog (INP, INN) ─────────────────────────────────┘
    EN,CLK,RST_N ─ sequencer ─ bias_en ─ bias generator (every block)
                              └ drive_en ─ stream watchdog

The loop follows the stream edge for edge: each stream edge is answered by one bridge edge, so the bridge switches twice per stream period and its average difference is G times the stream's. Int2 and int3 each carry a series-RC zero at 55 kHz, and the comparator's hysteresis keeps one edge per stream state up to the ripple crest. The bridge outputs drive the receiver through the LC filter on your board.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - PVDD, PGND
     - 3.0 to 3.6 V
     - H-bridge and gate drivers
   * - AVDD, AGND
     - 3.0 to 3.6 V
     - loop filter, comparator, bias, trim DAC and watchdog level shift; tie them to PVDD and PGND at the battery
   * - VIO
     - 1.2 V
     - stream rail, gain and trim reference, loop-filter common mode, sequencer and watchdog supply
   * - INP, INN
     - VIO logic
     - complementary PWM stream at 400 kHz, 50% duty is silence
   * - OUTA, OUTB
     - PVDD
     - bridge outputs to the LC filter
   * - T0 to T4
     - VIO logic
     - offset trim code k = 0 to 31, T0 is the LSB
   * - EN
     - VIO logic
     - enable, asynchronous; high powers the amplifier up, low mutes it and powers it down
   * - CLK
     - VIO logic
     - 12.288 MHz sequencer clock, needed only while EN changes
   * - RST_N
     - VIO logic
     - asynchronous reset of the sequencer, active low; both enables fall at once

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Battery (PVDD = AVDD)
     - 3.0 to 3.6 V, with up to 200 mV peak to peak of ripple behind 0.1 Ω
   * - Temperature
     - −20 to 85 °C
   * - VIO
     - 1.2 V; two bridge edges per stream period were shown down to 1.14 V
   * - Stream
     - 400 kHz carrier, 2 to 98% duty, behind up to 200 Ω, tracked over the duty range below
   * - Receiver and filter
     - 16 Ω between two LC sections of 45 µH (0.566 Ω, Q = 20 at 40 kHz) and 351.7 nF to ground
   * - CLK
     - 12.288 MHz

VIO is the gain reference, so the gain and the trim step scale with it. Every figure below holds VIO at 1.2 V. A lower VIO lowers the boundary G·VIO below which the stream outweighs the bridge at int1, so the low end matters most at 3.6 V: at ff_cold with VIO at 1.14 V the ripple testbench gave 65.55 dB with 2.000 bridge edges per stream period (Corner crossings). VIO above 1.2 V was not simulated.

Tracking range
~~~~~~~~~~~~~~

The loop follows the stream only while the bridge can deliver G·VIO·(2d − 1) at the load for duty d. Beyond that duty the loop clips: int1 reaches its clamp, the comparator stops switching and the output holds at the rail. The range of two bridge edges per stream period narrows as the supply falls.

.. list-table:: Duty range with two bridge edges per stream period
   :header-rows: 1

   * - Supply
     - Model, tt parameters
     - Model, ss_hot parameters
     - Transistors, tt
     - Range to design for
   * - 3.0 V
     - 14 to 86%
     - 16 to 84%
     - not run
     - 20 to 80%
   * - 3.3 V
     - 10 to 90%
     - 12 to 88%
     - 14 to 86%
     - 14 to 86%
   * - 3.6 V
     - 8 to 92%
     - 8 to 92%
     - not run
     - 12 to 88%

The model figures come from ``make plots`` on 2026-12-24 (on the netlists of commit 7fe6572, the model tracking sweep with the block parameters that the model bench extracted at tt and ss_hot, each duty run for 250 µs of settling and read over the next 25 µs, on a grid of 1 to 3 points of duty). The transistor points come from the duty-end testbench at tt, 3.3 V (``signoff sim signoff/celda.toml duty_ends --corner tt --at duty=...``, 20 µs records with int1 extracted, read over the last 5 µs, same day, commits 4672599 to 4a34b19, which differ only in files these runs do not read): 2.000 edges per period at 14, 84 and 86%, 0.667 at 12%, 2.667 at 88% (an extra pulse near the clip) and none at 92%. The transistors clip about 4 points of duty earlier than the model, so the last column takes 4 points off the model's wider range at 3.0 and 3.6 V. The ripple trough narrows the range further: at ss_hot and 80% duty, 200 mV of ripple at 3.0 V clipped the whole loop (Whole-loop starts).

The stream may still run from 2 to 98% duty. Outside the tracking range the output clips, the watchdog does not mute, and the loop recovers within a few carrier periods when the duty returns (Whole-loop runs outside CI, Clipping recovery).

Reliability exceptions
~~~~~~~~~~~~~~~~~~~~~~

The kit rates HV devices to 3.3 V at the lengths used here. In the dead time the inductor current flows through the Schottky rail clamps, which hold each bridge output within about 0.7 V of its rail at 150 mW in steady operation (own row bridge_overshoot), and further while the filter's common mode rings after a start or at higher load current. In the CI run at ff_cold the tone testbench takes the outputs 0.672 V beyond a rail, and the wake-up testbench, which starts with the filter empty, 0.717 V below PGND. An off bridge switch therefore sees the rail plus this excursion, up to 4.262 V drain to source at ff_cold in the tone testbench (bridge_vds_max_v), and operation above 3.3 V across any bridge device is a reliability exception of this design. The clamps' leakage adds about 0.16 mA to the idle current at tt.

Performance
-----------

The table below is written by ``scripts/datasheet_table.tcl`` from the CI run on commit 06a5014 (2026-12-24). Every binding row of the specification is met at every corner, and every own row but the stretch rows listed under Open items.

.. include:: datasheet_results.rst

The view column says where each figure comes from. "int1 extracted" is a transistor testbench in which the first integrator is simulated from the extraction of its drawn layout (capacitance only) and every other block from its schematic with estimated wire loads. "model" is the real-number SystemVerilog model with block parameters extracted from those same netlists at the corner (Real-number model). "RTL" is the sequencer's testbench around the model, and "routed layout" the sequencer after the OpenROAD flow. A row with mismatch samples ran fixed-seed samples at tt and gives their range. The rows marked stretch gate nothing, and a missed one is listed under Open items.

Offset trim
-----------

Trim each part once, as a tester would. Hold the stream at 50% duty, read the differential DC between OUTA and OUTB through an RC filter on each output, and set T4 to T0 by a binary search from the MSB, keeping each bit while the offset is at or below zero. Then compare the result with the code above it and keep the one nearer zero. Code k shifts the output by (k − 15.5) steps, rising with k. The procedure is ``production::trim`` in ``scripts/production_trim.tcl`` (Production trim).

One step is about 1.58 mV at VIO = 1.2 V, and the spans from the mean of codes 15 and 16 reach about −24.5 mV at code 0 and +24.4 mV at code 31 (trim rows in the table above). The DAC injects from voltages derived from VIO through resistor ratios, so its step and spans scale with VIO, about ±20.3 mV per volt of VIO at each end: at VIO = 1.14 V the spans were −23.33 and +23.19 mV (trim testbench at ff_cold with VIO at 1.14 V, ``signoff sim``, 2026-12-23, commit 6ccc0be, int1 extracted). If your VIO runs low, expect the span to shrink with it.

The pre-trim offset of 30 mismatch samples lies within the span (stretch row offset_pretrim), and after the servo trim every sample lies within ±2 mV (row offset_trimmed). On the whole loop, the production trim left all 30 mismatch samples of ``make trim-production`` within −0.55 to +0.82 mV (2026-12-24, commit d76ccad, the int1 drawn before its hold switches and larger resistor units), and CI runs it on two samples (own row production_trim_offset).

Start-up, mute and stream loss
------------------------------

The sequencer (``logic/celda_seq.sv``) runs from CLK and acts only while EN changes.

.. list-table::
   :header-rows: 1

   * - Event
     - What happens
     - When
   * - EN rises
     - bias generator enabled
     - 2 to 3 CLK periods (163 to 244 ns), the synchroniser
   * - bias settled
     - drivers armed, integrators released
     - 64 CLK periods (5.21 µs) after the bias enable, about three times the bias's slowest start (1.63 µs at ss_hot)
   * - EN falls
     - bridge muted, both legs low, integrators held
     - 2 to 3 CLK periods
   * - bridge muted
     - bias generator powered down
     - 4 CLK periods (326 ns) later
   * - RST_N low
     - both enables low at once
     - asynchronous

The wake-up testbench (``benches/wakeup.sp``) runs the whole amplifier with its sequencer, which ngspice runs through d_cosim. The battery and VIO rise from zero in 0.5 µs with EN low, so the amplifier starts muted with the filter empty, and EN rises at 1 µs with CLK running and the stream at 50% duty. In the CI run the loop had two bridge edges per stream period over the last two stream periods at every corner (row wakeup_edges), and it tracked from the first stream period after the release. The load swing that the release adds, averaged over each carrier period, was 174.6 mV at tt, 180.5 at ss_hot, 181.2 at ss_cold and 166.3 at ff_cold, against an aim of 10 mV (stretch row wakeup_click, missed). The release falls at whatever phase of the stream the sequencer's count ends, and the comparator starts from its held decision, so the first carrier periods after the release are unbalanced and the loop's integrators pay that area back over about 10 µs. The integrators' hold keeps the swing to that, where without it they would start from their clamps.

The stream watchdog (``cells/celda_watchdog.spice``) needs no clock. It holds an RC timer for each level of each stream line, so it mutes the bridge (both legs low) and holds the three integrators once INP or INN has had no edge for its timeout, and it releases them at the next edges. Its timer is shown at every corner on its own testbench with the drivers and bridge it feeds.

.. list-table:: Watchdog mute time from the stuck line's last edge (block testbench, schematic, CI run on commit 06a5014 (2026-12-24))
   :header-rows: 1

   * - Line stuck
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - INP high
     - 6.51 µs
     - 8.14 µs
     - 7.84 µs
     - 5.17 µs
   * - INN low
     - 6.52 µs
     - 8.15 µs
     - 7.85 µs
     - 5.18 µs

On the whole loop, with INP stuck high after two normal stream periods (the host's clock stopped, INN stuck low with it), both legs were low 6.51 µs after the last edge at tt and 5.17 µs at ff_cold (row stream_loss_mute, at most 10 µs). Until the mute, the loop follows the stuck stream, so the load carries full-scale DC for the mute time (about 1.7 V at tt), and it decays while muted. When the stream returned, the loop had two edges per stream period from stream period 0 at tt and 0 at ff_cold after the return (row stream_loss_resume), and the release added 0.0 and 0.0 mV to the load beyond where it stood (stretch row stream_loss_click). With INN stuck low and INP still running, both legs were low 6.52 µs after INN's last edge at tt (row stream_loss_inn_mute). With the stream at 2% and 98% duty the watchdog never muted (rows duty_ends_mutes, watchdog_duty_2 and watchdog_duty_98), although the loop clips there.

Curves
------

The curves come from the real-number model with the block parameters that the model bench extracted at tt and at ss_hot (``make plots``, 2026-12-24, on the netlists of commit 7fe6572), drawn by ``scripts/plots.tcl``. Efficiency is the load power over the battery power, with the filter's losses. At 200 mW and ss_hot (3.0 V) the output starts to clip, so THD+N rises there. The ripple curves carry 200 mV peak to peak at the pin. Below 5 kHz the model's load ripple is a few microvolts, and the model reads higher ripple rejection than the transistors at every corner at 10 kHz (up to 2.9 dB in the CI run, row model_match), so read the low-frequency part as an estimate. The 55 dB of psrr_10k is specified at 65% duty. Further from 50% duty the open-loop rejection falls, and at ss_hot (3.0 V) the model gives about 54 dB at 20% and 52 dB at 80% duty; beyond the tracking range the loop clips and rejects little ripple.

.. image:: plot_efficiency_thdn.png

.. image:: plot_psrr_frequency.png

.. image:: plot_psrr_duty.png

The first integrator as drawn in Magic, 361 × 571 µm (``layout/celda_int1.tcl``, picture by ``make plot``):

.. image:: celda_int1_layout.png

Open items
----------

These items stand on ``signoff/pending``, which CI prints:

- A-weighted noise (stretch row noise_a): 39.3 µV at tt against 25 µV, set by the flicker noise of the OTA's input pair.
- Comparator delay (stretch row comparator_delay): up to 17.2 ns at ss_hot against a 15 ns budget, because its latch carries real capacitance that the simulator's steps resolve.
- Wake-up click (stretch row wakeup_click): the release adds about 170 to 180 mV at the load, against an aim of 10 mV.
- Trim span at low VIO: the span scales with VIO (Offset trim).
- Int1's swing is 0.955 V at ff, 85 °C, 3.0 V and 0.930 V at ff, −20 °C, 3.0 V against its 0.8 V budget, at the crossings that pair bcs passives with a supply below 3.6 V. Its virtual grounds show no slewing there, and ripple rejection is met (Corner crossings).
- CPU time of CI and of a whole-loop run, above the plan's budgets.
