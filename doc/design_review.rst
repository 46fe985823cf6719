Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second set of cases was read against the plan later. The change after the first transistor cut (G = 3.0, comparator hysteresis for the ripple crest, shorter records, the whole-loop mismatch run and the drawn int1) was reviewed again in the same way, which gave R12 to R16, and the change after the corners (the loop filter scaled for dynamic range, regeneration capacitance on the comparator's latch, the CPU budget restated) gave R17 to R20, and the review after the ripple-rejection work gave R21 to R26. Each finding below is a case that failed on paper, with the fix taken and the bench, row or test that covers it. Where nothing covers a finding yet, the table says so and the item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Int2 and int3 with 5 pF need 1.3 to 1.6 MΩ. The virtual-ground pole of about 1.4 MHz lies below the OTA crossover and leaves 14 to 26° of margin, while int1's network alone shows 66°.
     - high
     - Int2 and int3 use 50 pF with R = 48.05 k and 96.13 k and R_z = 58 k. The OTA bench runs all three networks with their next stage as load and prints the worst.
     - ``ota`` bench, rows ``ota_pm`` and ``ota_cm_pm`` at every corner
   * - R2
     - An offset-binary trim code centred on zero reaches −16 and +15 steps, so the positive span and the step limit leave a window of zero width. A switch at int1's virtual ground has too little gate drive from a 1.2 V gate.
     - high
     - Steering DAC with a shift of (k − 15.5) steps, spans from the mean of codes 15 and 16, every step between 1.549 and 1.600 mV. Injection through resistors of at least 4·R_fb from VIO-derived voltages, with the switches where VIO-level gates turn them on.
     - ``trim`` bench at every corner (``trim_span_neg``, ``trim_span_pos``, ``trim_step``) and under 30 samples (``trim_monotonic``, ``offset_trimmed``, ``offset_pretrim``), with all 32 code shifts printed in the run log
   * - R3
     - A model with nominal integrator RC misses the transistors' 10 kHz loop gain by about 3 dB at ff_cold, because the zeros move by −18% and +24% with the passives.
     - high
     - The model takes each integrator's RC and the comparator's delay and hysteresis from block benches at the same corner.
     - the model bench and the psrr bench extract each integrator's RC, the OTAs' gain and bandwidth, the comparator's delay and hysteresis, R_on and dead time at the corner (Block parameters of the model), and own row ``model_match`` holds the model within 3 dB of the transistors at every corner in every CI run.
   * - R4
     - Zeros at 50 kHz fall to 41 kHz at wcs, and PSRR at ss_hot lands at 55.3 to 56.8 dB against 55 dB.
     - medium
     - Zeros at 55 kHz, int1's OTA at 30 MHz or more, loop delay of 30 ns or less.
     - ``psrr`` bench at every corner in every CI run (row ``psrr_10k``), window one ripple period from 50 to 150 µs after the settling (Settling of the shortened ripple records, under ``doc/notes``). With int1 extracted, the loop filter scaled (C1 = 15 pF) and the comparator's regeneration capacitance, every run reaches its end, and the CI run named in the README gives 62.29, 57.63, 58.22 and 66.64 dB at tt, ss_hot, ss_cold and ff_cold. The earlier misses at ss_cold and ff_cold came from int1's slewing OTA (Slewing first integrator, under ``doc/notes``). Under five mismatch samples at ss_hot (``make psrr-mismatch``, outside CI, 2026-12-23, after the inductor start fix) the samples give 55.11 to 58.32 dB, the worst with 0.11 dB to spare (Ripple rejection under mismatch, under ``doc/notes``).
   * - R5
     - Above PVDD = G·VIO int1 drifts back toward the comparator threshold within a state, so the comparator fires again and extra pulses follow at ff_cold.
     - medium
     - Comparator hysteresis plus slope times delay exceeds the drift over the longest state.
     - ``edges_per_period`` of the ``tone`` and ``psrr`` benches, own rows ``tone_edges`` and ``psrr_edges`` (2.0 at every corner). The first cut gave 4.33 at ff_cold. With 99 to 130 mV of hysteresis and 20 fF on each latch and mirror node, the CI run named in the README gives 2.000 at every corner on both benches, and the mismatch bench 2.000 on each of its five samples at tt.
   * - R6
     - On-resistance at ss_hot is about 1.7 times typical, and HV gates are rated to 3.3 V only at L ≥ 0.6 µm (NMOS) and 0.5 µm (PMOS) while the battery reaches 3.7 V at the ripple crest.
     - medium
     - Bridge sized for 1.4 Ω at ss_hot. Rated lengths for every device whose gate sees the rail. Operation above 3.3 V across any bridge device, the rail plus the dead-time excursion, is a stated reliability exception.
     - ``tone`` bench at ss_hot (row ``efficiency``) and ``bridge`` bench (``ron_ohm``). The tone run prints the largest bridge gate-source and drain-source voltages (``bridge_vgs_max_v``, ``bridge_vds_max_v``) at every corner. Own row ``bridge_overshoot`` holds the excursion past the rails at 1.5 V. It was missed with 1.66 and 1.79 V at ss_hot and ss_cold until Schottky arrays (schottky_nbl1) clamped each output to both rails; the CI run named in the README gives 0.675 to 0.692 V at the four corners (Bridge transient stopped at the first dead time, under ``doc/notes``).
   * - R7
     - On a fast ramp the bias is up before AVDD reaches 3.0 V, so a figure measured from 3.0 V is negative and fails a lone maximum.
     - medium
     - ``start_us`` runs from AVDD reaching 90% of its final value and is zero when the bias is already up. Ramps are a 10 ns step and a 1 ms ramp, and the raw crossing times are printed.
     - ``startup`` bench, row ``bias_startup`` at every corner
   * - R8
     - With CLK stopped and INP stuck high the loop drives 3.6 V DC into 16 Ω indefinitely, and the gate drivers had no disable.
     - medium
     - Gate drivers have an enable that holds both legs low. A clock-free watchdog mutes the bridge 10 µs after the last stream edge.
     - gate-driver enable built; the watchdog and its stuck-stream run are not built yet (``signoff/pending``)
   * - R9
     - Accurate PSRR needs reltol = 1e-4, which roughly doubles the timepoints and the CPU time.
     - medium
     - reltol = 1e-4 in the ``[spice]`` options, 250 µs records, the CPU time of one whole-loop run recorded in the README.
     - ``quiet`` bench (own row ``quiet_load_10k``, 10 kHz load component below 20 µV with the ripple off)
   * - R10
     - A 1.6 MΩ rppd spreads 2.8 pF along its length and lags 33° at 127 kHz, but the kit model lumps the capacitance at the terminals.
     - medium
     - Int2 and int3 scaled down (R1), and every resistor above 100 kΩ split into at least four series segments.
     - ``segments`` bench, own row ``segment_phase`` (one instance against eight segments, within 3° at 127 kHz)
   * - R11
     - No row measured the class-D loop's own margin, about 34° at ff_cold.
     - medium
     - Locked row ``loop_pm`` of at least 30°.
     - ``loop`` bench, row ``loop_pm`` at every corner, with int1 extracted; every run reaches its end, and the CI run named in the README gives 44.4, 49.6, 49.1 and 36.2° at tt, ss_hot, ss_cold and ff_cold, the least at ff_cold.
   * - S1
     - A bias generator that never starts ends at leakage, reaches 90% of that value when AVDD does, and passes the start-up row with 0 µs.
     - high
     - The final value is the bias's working current at the corner. A run whose current does not end within 10% of it prints the record length, which fails the row.
     - ``startup`` bench, row ``bias_startup``, and the deliberate-bug copy without the start-up device
   * - S2
     - A full-scale passage at 100% duty has no INP edge for 20.8 µs, and a 10 µs watchdog mutes the output at the top of the peak.
     - medium
     - The stream's duty is stated as 2 to 98% in the port table and datasheet, and the watchdog is tested at both ends of that range.
     - the datasheet and the README's pin table state 2 to 98%; the watchdog testbench holds no mute at 2% and 98% at every corner (own rows ``watchdog_duty_2``, ``watchdog_duty_98``) and the whole loop at tt (own row ``duty_ends_mutes``), in every CI run.
   * - S3
     - A start-up circuit that arms only as AVDD rises stays disarmed after a power-down, so the bias never restarts from EN.
     - medium
     - The bias re-arms its start-up on power-down, and the startup bench releases a power-down with AVDD settled.
     - ``startup`` bench, third case of ``bias_startup``
   * - S4
     - A binary-weighted trim DAC carries √31 times the unit mismatch at the code 15 to 16 step, and the step and span rows had no mismatch samples.
     - medium
     - The DAC is built from equal units, so every step carries one unit's mismatch. Step and both spans are held to their limits over the same 30 samples.
     - own rows ``trim_step_mismatch``, ``trim_span_neg_mismatch`` and ``trim_span_pos_mismatch``
   * - R12
     - The idle current was averaged over 50 µs inside a 40 µs record, and a loop that starts away from its working point rings in common mode at 40 kHz with a Q near 10, which moves a 20 µs average by several mA.
     - high
     - Every whole-loop testbench starts at its working point, with the filter capacitors at PVDD/2, the inductors at the receiver's DC current and the loop filter's nodes at VIO. The idle record is 25 µs of settling and 50 µs of averaging.
     - ``idle`` bench, row ``idle_current``; the comparison of short and long records (Short and long whole-loop records, under ``doc``) gives the idle current within 0.08% of a 100 µs average and the filter's 40 kHz common mode at 1.8 mV from 25 µs on at tt; that comparison was made on commit c1d8593, before the loop filter was scaled; repeated on commit 6ccc0be (C1 = 15 pF, regeneration capacitance, rail clamps), the long idle record at tt gives 1.1877 mA against the short record's 1.1876 mA
   * - R13
     - Over half a 5 kHz period a DC offset at the bridge leaves a 5 kHz component in the battery current and biases a projection without a DC term by up to 0.11 dB.
     - high
     - The tone run holds the trim at code 16 and fits the tone's amplitude with its own DC term (``measure::fit``, tested with an offset over half a period).
     - ``tone`` bench, rows ``efficiency``, ``function_tt`` and ``function``; tests of ``measure::fit``; the full-period comparison at ss_hot (Short and long whole-loop records, under ``doc``): gain within 0.003 dB, efficiency 0.78 points high over half a period, on commit c1d8593; repeated on commit 6ccc0be, the gain agrees within 0.005 dB at tt and ss_hot and the short record reads the efficiency 0.99 and 0.76 points high
   * - R14
     - The CPU count left out the model's transistor PSRR run, the mismatch records, the production trim, the wake-up and watchdog runs, and came to about 2,700 µs of whole loop.
     - high
     - Records of 125 µs (tone), 150 µs (psrr, quiet), 75 µs (loop), 50 µs (idle) and 40 µs (mismatch, five samples). The CPU minutes of the last CI run are recorded in the README.
     - CPU minutes of the CI runs in the README (135 on commit f8a4d90, held to 2 cores: 68 minutes; 127 on commit 0ca61cf on 8 cores; 481 CPU minutes and 79.7 minutes of wall time on commit 1e11635 on 8 cores with the scaled loop filter, the comparator's regeneration capacitance and the rail clamps; 297 CPU minutes and 52.1 minutes on commit ca82eea with the trapezoidal rule and KLU for the whole loop and shorter mismatch and idle records; 341.5 CPU minutes and 59.6 minutes on commit 5f72579; 214.6 CPU minutes and 115.7 minutes on commit 4763889 held to two of the eight cores, without one psrr run that stopped at its start, so about 230 CPU minutes and 123 minutes for the whole run on two cores); 160.2 CPU minutes and 23.5 minutes on commit 4ae1464 on 8 cores with nothing else running, with the model and the production trim added; the budget is now 200 CPU minutes (R17), and the whole-loop cost per µs is above its goal (``loop_cost`` on ``signoff/pending``)
   * - R15
     - G = 3.0 lowers the open-loop rejection at 65% duty, and ripple that enters at int1's input is not suppressed by the loop, which can cost 1 to 3 dB under mismatch.
     - medium
     - Int1's OTA needs at least 72 dB of differential supply rejection at 10 kHz, held by an own row under mismatch samples.
     - ``psrr`` bench at every corner (row ``psrr_10k``) and own row ``ota_psrr`` (94.1 dB worst of 30 samples at tt, int1 extracted). The psrr run at ss_hot under five mismatch samples (``make psrr-mismatch``, outside CI) gave 54.07 to 57.68 dB with 1 µm resistor units, two samples below 55 dB: the bridge common mode reaches int1 through mismatched R_fb strings (Ripple rejection under mismatch, under ``doc/notes``). R_in and R_fb are now 2 µm wide units, and own row ``int1_battery_rejection`` (at least 70 dB under 30 samples) holds int1's rejection of the battery ripple through AVDD and the bridge common mode: 71.52 dB worst at tt. The psrr run under the same five samples then gave 55.17 to 57.73 dB, with C1 = 15 pF, the regeneration capacitance and the rail clamps 54.79 to 57.64 dB (sample 2 below 55 dB, in records whose inductors started with no current), and after the inductor start fix 55.11 to 58.32 dB, every sample at 55 dB or more. Eight samples on the same seeds (``make psrr-mismatch``, 2026-12-24) gave 55.11 to 58.43 dB with the 2 µm units (commit d7d3685) and 57.25 to 57.96 dB after R_in and R_fb became units of four times the area (commit 3fb8ad5), a spread of 0.72 dB against 3.33 dB (Ripple rejection under mismatch, under ``doc/notes``).
   * - R16
     - At ff_cold the stream's 200 Ω source lowers the effective G·VIO to 3.585 V, so the ripple crest drives int1 back toward the threshold, and a VIO below 1.19 V is not covered.
     - medium
     - Comparator hysteresis sized for VIO down to 1.14 V, ``loop_pm`` at ff_cold measured with the zeros at 55 kHz, and a low-VIO psrr run at ff_cold outside CI.
     - own rows ``tone_edges`` and ``psrr_edges`` at ff_cold, row ``loop_pm`` at ff_cold, and the corner ``ff_cold_vio_1v14`` of ``make crossings`` (Corner crossings, under ``doc``): run on commit 6ccc0be with ``signoff sim`` at that corner alone, the psrr testbench gives 65.55 dB with 2.000 edges per stream period, the tone testbench 2.000 edges with a gain of 8.943 dB, and the loop testbench 34.8° of margin
   * - R17
     - The CPU table counted the ripple records at 125 µs while they are 150 µs, and the model's own transistor ripple run on top. The whole-loop runs came to about 2,980 µs, 233 CPU minutes at 4.7 CPU-s per µs, which does not fit 120 minutes on a 2-core machine.
     - high
     - The model's comparison with the transistors comes from the psrr testbench's own run (locked row ``model_match`` reads ``psrr.psrr_gap_db``), and the CPU total of CI is a condition of this step, with its levers named (step ceiling, tolerance, device count, settling).
     - CPU minutes and CPU-s per µs of the last CI run in the README; ``loop_cost`` on ``signoff/pending`` while the whole-loop cost is above 1.5 CPU-s per µs; the CI run on commit 1e11635 took 481 CPU minutes and 79.7 minutes on 8 cores, the one on commit ca82eea 297 CPU minutes and 52.1 minutes, 8.8 CPU-s per µs of loop (Whole-loop cost, under ``doc/notes``), the one on commit 5f72579 341.5 CPU minutes and 59.6 minutes, and the one on commit 4763889 held to two cores 214.6 CPU minutes and 115.7 minutes without one psrr run, about 123 minutes with it, so the CPU budget is not met (``ci_budget`` on ``signoff/pending``); ``model_match`` on ``signoff/pending`` until the model exists
   * - R18
     - Int1's linearity was to be read from its virtual grounds, but its extraction named no inner net, and the 10 kHz difference alone underweights slewing that repeats at every edge.
     - high
     - The layout labels vgp and vgn, so the extraction names them. The psrr testbench prints int1's differential swing, the 10 kHz difference and the mean difference between its virtual grounds.
     - own rows ``int1_swing`` (at most 0.8 V), ``int1_vg_10k`` (at most 20 µV) and ``int1_vg_mean`` (within ±1 mV) at every corner on the extracted int1
   * - R19
     - Scaling C1 lowers int1's slew rate but not the current its OTA must source at a stream edge, about 33 µA at ss_cold against an output stage of about 32 µA there.
     - medium
     - The OTA's output stage sources eight bias units, at least 1.5 times the edge demand at every corner, at the cost of about 80 µA more per OTA (OTA current above target, under ``doc/notes``).
     - ota testbench, own row ``int1_source`` (source capability over demand, at least 1.5) at every corner with int1 biased from the bias generator; psrr testbench at ss_cold and the crossing runs
   * - R20
     - When int1 clips, int2's outputs must source their clamp current and int3's input, about 40 µA at tt and 35 µA at ss_cold, against about 41 and 28 µA available, so int2 could wind up past its clamp.
     - medium
     - Int2's output stage is strengthened with the shared OTA (eight bias units). One clipping-recovery run at ss_cold is recorded outside CI.
     - ``make clipping``, the run recorded in Whole-loop runs outside CI, under ``doc``: on commit 6ccc0be the loop held two bridge edges per stream period again 10 µs after the stream left 98% duty at ss_cold, with int2 at 2.40 V at most
   * - R21
     - A whole-loop run at a crossing corner with the stream at high duty stopped at its first time point: int3's outputs were held apart in one fixed direction, so the bridge started across the rail against the inductors' current whenever the receiver's DC put OUTA above OUTB.
     - high
     - Int3's held outputs take the sign of the receiver's DC, so the comparator starts in the state that the held outputs imply (Whole-loop start at high duty, under ``doc/notes``).
     - ``make starts``, recorded in Whole-loop starts, under ``doc``: 36 runs at 2, 20, 80 and 98% duty at the four locked corners and five crossings reached 10 µs (commit 65a3192); the old start stopped at ss_cold_3v6 at 98% (2026-12-24); every whole-loop run of CI reaching its end
   * - R22
     - A one-shot watchdog starts timed out at a DC operating point, and a wake-up bench with the filter held at mid-rail drives amperes through the inductors.
     - high
     - The watchdog's timing node starts at its retriggered level, the stuck-stream run measures the mute from the last edge, and the wake-up run starts muted from zero.
     - ``benches/start.inc`` and the wake-up testbench start the watchdog's four timers empty. The start table with the watchdog in the core (``make starts``, 2026-12-24, commit 4672599) reached 10 µs in all 36 runs with no mute (Whole-loop starts). The stream-loss testbench runs two stream periods before INP sticks and measures the mute from the last edge (own row ``stream_loss_mute``, at most 10 µs, at tt and ff_cold in every CI run). The wake-up testbench starts muted with EN low and the filter empty, and its own row ``wakeup_edges`` holds two edges per stream period at every corner in every CI run.
   * - R23
     - At 2% and 98% duty the bridge cannot give the DC that the loop asks for, so int1 clips and two edges per stream period cannot hold there.
     - high
     - The 2% and 98% runs are judged on no mute only, and the datasheet states the clip-limited duty range as the tracking range.
     - own row ``duty_ends_mutes`` (no mute in 20 µs of whole loop at 2% and 98% duty, tt, every CI run) and the watchdog testbench's rows ``watchdog_duty_2`` and ``watchdog_duty_98`` at every corner. The datasheet states the tracking range against the supply from the model's tracking sweep at tt and ss_hot parameters (``make plots``) and transistor runs at tt (Datasheet, Tracking range).
   * - R24
     - Model_match compares two ripple figures, and at ff_cold the load carries only about 47 µV at 10 kHz, while the floor of the measurement was shown at tt only, with a 20 µV limit.
     - medium
     - The floor is held at a tenth of the smallest load ripple, 4.7 µV, at tt and ff_cold.
     - quiet testbench at tt and ff_cold, own row ``quiet_load_10k`` (at most 4.7 µV)
   * - R25
     - A watchdog that listens to INP only misses INN stuck low, which holds about 105 mA of DC in the receiver.
     - medium
     - The watchdog retriggers from both stream lines.
     - the watchdog testbench with INP stuck and with INN stuck at every corner (own rows ``watchdog_mute_inp`` and ``watchdog_mute_inn``, 4 to 10 µs), and the whole loop with INN stuck low at tt (own row ``stream_loss_inn_mute``, at most 10 µs), in every CI run.
   * - R26
     - While the bridge is muted int1 integrates the stream with no feedback, so the integrators sit at their clamps at release and the load clicks.
     - medium
     - The integrators are held at their start state while muted and released with the drivers.
     - hold switches across each integrator's network, driven from the watchdog (Integrator hold switches, under ``doc/notes``). The stream-loss testbench releases the bridge when the stream returns and prints the periods until two edges per period return (own row ``stream_loss_resume``, at most 2, at tt and ff_cold) and the swing that the release adds at the load (stretch row ``stream_loss_click``); the wake-up testbench prints the same for the sequencer's release (stretch row ``wakeup_click``, missed, on ``signoff/pending``).
   * - R27
     - At ff, 85 °C, 3.0 V and bcs, int2's diode clamps conduct on every peak and ripple rejection falls to 54.11 dB.
     - high
     - Int2's input resistors 1.5 times larger, int3's 1.5 times smaller.
     - own row ``psrr_10k_ff_hot_3v0``
