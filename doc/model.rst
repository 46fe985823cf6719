Real-number model
=================

``model/`` holds a timed real-number SystemVerilog model of the whole amplifier, one module a file, built with Verilator 5 (``--binary --timing``). Each integrator is fully differential, with an OTA of finite DC gain and one pole at its unity-gain frequency, and int2 and int3 carry their series-RC zeros and output clamps. The comparator has its hysteresis and delay, each leg its driver delay, dead time and on-resistance, and in the dead time the inductor current carries the output to a rail, 0.7 V beyond it. The battery, its 0.1 Ω and the pin decoupling, the LC filter and the 16 Ω receiver are those of the testbenches, so ripple and load current both move PVDD. The model integrates with a fixed step. Switching times are not tied to the step, because the comparator's crossing is interpolated inside the step and each leg reports the fraction of the step that it spends in each state. Each row of the model's record averages one whole carrier period of the load voltage, so carrier harmonics cannot alias into the audio band.

The model reads its block parameters from a parameter file of ``name value`` lines (SI units, ``#`` starts a comment) with the names below. ``tests/cases/model_params_tt.txt`` holds nominal values at typical, with placeholder OTA gains and bandwidths.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - corner, vdd, temp, vio
     - corner name, battery voltage, temperature, stream rail
   * - ota1_gain to ota3_gain, ota1_gbw_hz to ota3_gbw_hz
     - each OTA's DC gain and unity-gain frequency in its own integrator network
   * - int1_in_hz, int1_fb_hz
     - 1/(2π R_in C1) and 1/(2π R_fb C1)
   * - int2_hz, int3_hz, int2_zero_hz, int3_zero_hz
     - 1/(2π R C) and 1/(2π R_z C) of int2 and int3
   * - comparator_delay_s, comparator_hysteresis_v
     - delay at 20 mV overdrive, full hysteresis width
   * - driver_delay_s, dead_time_s
     - driver input to outgoing gate, outgoing to incoming gate, means over the four edge kinds
   * - ron_p_ohm, ron_n_ohm
     - on-resistance of one leg's PMOS and NMOS


The model also holds what the sequencer acts on. ``model/celda_bias.sv`` is the bias start-up: its current ramps to its level over a start time after the bias enable rises and drops at once when it falls. celda_amplifier has an enable: while it is low, both legs are held low and the three integrators are held at their start state, and they are released together. The model's own top level ties the enable high and starts the bias, so every figure below is unchanged by them (the model bench gave the same figures and byte-identical records before and after, at tt, 2026-12-24). The sequencer's testbench uses both (Sequencer).

``scripts/model.tcl`` builds the model in a folder, runs it and returns its figures. From the command line::

    tclsh scripts/model.tcl psrr PARAMS FOLDER FREQ DUTY RIPPLE    # psrr_db, ripple amplitude in V
    tclsh scripts/model.tcl thdn PARAMS FOLDER TONE_HZ POWER_W     # thdn_pct, 20 Hz to 20 kHz
    tclsh scripts/model.tcl pout PARAMS FOLDER TONE_HZ             # pout_mw at 1% THD+N

Ripple rejection is the pin ripple over the differential load ripple, by Fourier over whole ripple periods after 250 µs of settling. THD+N scales the modulation depth until the tone's power is within 0.3% of its target (at most four tries on 2 ms records), then measures ten tone periods. Where that record's power is more than 1% off its target, as in a loop that oscillates, THD+N is taken at the power reached and the power is printed. More than 10% off, the amplifier holds no 50 mW tone, and the model bench prints that in place of ``thdn_pct``, so the row fails for want of its figure. The output power at 1% THD+N bisects the depth over four tone periods, between the depth of about 50 mW and 0.96 (the stream's 2 to 98% duty), or between 0.02 and the depth of 50 mW where THD+N is already above 1% there. Each exits non-zero when the model fails to build or run, or writes a short or garbled record. ``make model-sweeps`` writes THD+N and efficiency against output power at 1 kHz, ripple rejection against ripple frequency and duty, and the bridge edges per stream period against duty at 3.0, 3.3 and 3.6 V (``make model-tracking``), under ``build/model_sweeps/`` (set ``MODEL_PARAMS`` for another parameter file). ``make model-step-check`` runs every figure at its step and at half of it (Model step check, under ``doc/notes``).

Block parameters
----------------

``params::extract`` in ``scripts/params.tcl`` writes the parameter file at a corner from small testbenches on the run's own header and cells (Block parameters of the model, under ``doc``). The model bench (``signoff sim signoff/celda.toml model --corner tt``) runs it and then the model, and prints ``thdn_pct`` (1 kHz, 50 mW), ``pout_mw`` (1% THD+N) and ``psrr_1k_db`` (1 kHz ripple of 200 mV peak to peak at 65% duty). Where THD+N stays below 1% over the stream's 2 to 98% duty, as at 3.6 V, or above 1% at every depth, the bench prints that there is no 1% point and no ``pout_mw``; only the slow-hot row at 3.0 V reads it. The psrr bench's post extracts the parameters at its own corner, runs the model's ripple rejection at its ripple frequency, duty and amplitude, and prints ``psrr_gap_db``, the model's figure minus its own.

Figures at the locked corners
-----------------------------

From the model bench of the CI run on commit 06a5014 (2026-12-24), model with each corner's extracted block parameters (Block parameters of the model):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (3.3 V)
     - ss_hot (3.0 V)
     - ss_cold (3.3 V)
     - ff_cold (3.6 V)
   * - THD+N, 1 kHz, 50 mW (%)
     - 0.0015
     - 0.0022
     - 0.0019
     - 0.0011
   * - output power at 1% THD+N, 1 kHz (mW)
     - 275.4
     - 216.9
     - 223.3
     - no 1% point: 0.137% at 322.7 mW at the stream's full range
   * - ripple rejection, 1 kHz, 65% duty (dB)
     - 91.74
     - 121.75
     - 102.15
     - 84.99

With int2's zero resistors planted at a tenth of their length (the fault ``int2_zero_resistor``, run on a patched copy at tt and ss_hot), int2's zero moves from 55 to 548 kHz at tt, the loop no longer follows the stream (0.47 to 0.85 bridge edges per stream period near 50 mW), THD+N at 1 kHz is 20.4% at tt and 14.6% at ss_hot, ripple rejection at 1 kHz is 6.3 and 13.7 dB, and the output power at 1% THD+N is 1.65 mW at ss_hot, with no 1% point at tt. At ff_cold the same fault holds no 50 mW tone (77 mW reached, THD+N 14.4%), so the bench prints no ``thdn_pct``, and the output power at 1% THD+N is 7.6 mW.

Sweeps
------

The sweeps below come from ``make plots`` on 2026-12-24 (on the netlists of commit 7fe6572), which runs the model bench at tt and ss_hot (int1 extracted, every other block from its schematic) and then the model sweeps with each corner's parameter file as ``MODEL_PARAMS``, model only. Ripple runs carry 200 mV peak to peak at the pin.

THD+N and efficiency against output power, 1 kHz tone:

.. list-table::
   :header-rows: 1

   * - Power (mW)
     - THD+N at tt (%)
     - Efficiency at tt (%)
     - THD+N at ss_hot (%)
     - Efficiency at ss_hot (%)
     - Edges per period at ss_hot
   * - 1
     - 0.0002
     - 68.9
     - 0.0002
     - 66.7
     - 2.000
   * - 2
     - 0.0003
     - 77.4
     - 0.0003
     - 75.4
     - 2.000
   * - 5
     - 0.0036
     - 83.9
     - 0.0071
     - 82.0
     - 2.000
   * - 10
     - 0.0024
     - 86.3
     - 0.0046
     - 84.4
     - 2.000
   * - 20
     - 0.0018
     - 87.5
     - 0.0029
     - 85.7
     - 2.000
   * - 50
     - 0.0015
     - 88.3
     - 0.0022
     - 86.5
     - 2.000
   * - 100
     - 0.0018
     - 88.6
     - 0.0029
     - 86.8
     - 2.000
   * - 150
     - 0.0021
     - 88.7
     - 0.0029
     - 86.9
     - 2.000
   * - 200
     - 0.0022
     - 88.7
     - 0.2300
     - 87.0
     - 1.590

At ss_hot (3.0 V) the bridge starts to clip near 200 mW: the loop then drops edges (1.590 per stream period) and THD+N rises to 0.23%. The output power at 1% THD+N is 216.9 mW at ss_hot and 275.4 mW at tt (model bench, above).

Ripple rejection against ripple frequency, 65% duty:

.. list-table::
   :header-rows: 1

   * - Ripple (Hz)
     - tt (dB)
     - ss_hot (dB)
   * - 100
     - 111.46
     - 134.10
   * - 200
     - 105.47
     - 128.58
   * - 500
     - 97.57
     - 121.97
   * - 1000
     - 91.74
     - 121.75
   * - 2000
     - 86.54
     - 102.56
   * - 5000
     - 84.66
     - 75.90
   * - 10000
     - 64.05
     - 57.81
   * - 20000
     - 44.93
     - 40.92

Above 5 kHz the figure falls by about 19 dB per octave, as the third-order loop's gain does. Below about 5 kHz it rises only slowly with falling frequency, and it differs by 30 dB between tt and ss_hot at 1 kHz: a path outside the loop's suppression sets the load ripple there, which was not traced (Model step check note).

Ripple rejection against duty, 10 kHz:

.. list-table::
   :header-rows: 1

   * - Duty
     - tt (dB)
     - ss_hot (dB)
   * - 10%
     - 46.60
     - 1.17
   * - 20%
     - 57.66
     - 53.71
   * - 30%
     - 59.14
     - 55.95
   * - 40%
     - 62.27
     - 60.68
   * - 50%
     - 68.77
     - 76.12
   * - 60%
     - 68.28
     - 61.52
   * - 65%
     - 64.05
     - 57.81
   * - 70%
     - 61.07
     - 55.33
   * - 80%
     - 57.32
     - 52.40
   * - 90%
     - 41.74
     - 1.17

At 10% and 90% duty and ss_hot (3.0 V) the bridge cannot give the DC that the loop asks for, so the loop clips, the bridge stops switching and the ripple passes to the load (1.17 dB). At tt (3.3 V) the loop still switches at 10% and 90%, but drops edges (1.50 and 1.40 per stream period), so those two figures are not those of a tracking loop.

Model against transistors
-------------------------

Where the model stands in for the transistors, one transistor run at ss_hot at each of three sweep points shows its error there. Each is the psrr testbench (int1 extracted, every other block from its schematic) with one condition changed, and its post prints ``psrr_gap_db``, the model's figure with the parameters extracted in the same run minus the transistor figure (``signoff sim signoff/celda.toml psrr --corner ss_hot --at ripple_hz=20e3`` and ``--at duty=0.2,0.8``, 2026-12-24, commit 302b238).

.. list-table::
   :header-rows: 1

   * - Condition at ss_hot
     - Transistors (dB)
     - Model (dB)
     - Model minus transistors (dB)
   * - 20 kHz ripple, 65% duty
     - 40.69
     - 40.94
     - +0.25
   * - 10 kHz ripple, 20% duty
     - 52.73
     - 53.73
     - +1.00
   * - 10 kHz ripple, 80% duty
     - 52.88
     - 52.41
     - −0.47

Each transistor run held two bridge edges per stream period. Note that at 20% and 80% duty ripple rejection at ss_hot is below the 55 dB that the specification asks at 65% duty. At 10 kHz and 65% duty the model's error at the locked corners is the row ``model_match`` of the Results.
