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


``scripts/model.tcl`` builds the model in a folder, runs it and returns its figures. From the command line::

    tclsh scripts/model.tcl psrr PARAMS FOLDER FREQ DUTY RIPPLE    # psrr_db, ripple amplitude in V
    tclsh scripts/model.tcl thdn PARAMS FOLDER TONE_HZ POWER_W     # thdn_pct, 20 Hz to 20 kHz
    tclsh scripts/model.tcl pout PARAMS FOLDER TONE_HZ             # pout_mw at 1% THD+N

Ripple rejection is the pin ripple over the differential load ripple, by Fourier over whole ripple periods after 250 µs of settling. THD+N scales the modulation depth until the tone's power is within 0.3% of its target (at most four tries on 2 ms records), then measures ten tone periods. Where that record's power is more than 1% off its target, as in a loop that oscillates, THD+N is taken at the power reached and the power is printed; more than 10% off is an error. The output power at 1% THD+N bisects the depth over four tone periods, between the depth of about 50 mW and 0.96 (the stream's 2 to 98% duty), or between 0.02 and the depth of 50 mW where THD+N is already above 1% there. Each exits non-zero when the model fails to build or run, or writes a short or garbled record. ``make model-sweeps`` writes THD+N and efficiency against output power at 1 kHz, and ripple rejection against ripple frequency and duty, under ``build/model_sweeps/`` (set ``MODEL_PARAMS`` for another parameter file). ``make model-step-check`` runs every figure at its step and at half of it (Model step check, under ``doc/notes``).

Block parameters
----------------

``params::extract`` in ``scripts/params.tcl`` writes the parameter file at a corner from small testbenches on the run's own header and cells (Block parameters of the model, under ``doc``). The model bench (``signoff sim signoff/celda.toml model --corner tt``) runs it and then the model, and prints ``thdn_pct`` (1 kHz, 50 mW), ``pout_mw`` (1% THD+N) and ``psrr_1k_db`` (1 kHz ripple of 200 mV peak to peak at 65% duty). Where THD+N stays below 1% over the stream's 2 to 98% duty, as at 3.6 V, or above 1% at every depth, the bench prints that there is no 1% point and no ``pout_mw``; only the slow-hot row at 3.0 V reads it. The psrr bench's post extracts the parameters at its own corner, runs the model's ripple rejection at its ripple frequency, duty and amplitude, and prints ``psrr_gap_db``, the model's figure minus its own.

SWEEPS
