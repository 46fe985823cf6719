Sequencer
=========

Celda_seq powers the amplifier up and down in the right order. It is synthesisable SystemVerilog (``logic/celda_seq.sv``) on the kit's 1.2 V standard cells in the VIO domain, clocked at 12.288 MHz. When EN rises, it enables the bias generator first and arms the gate drivers only after the bias has settled. When EN falls, it mutes the bridge first and powers the bias down a few periods later. While drive_en is low the stream watchdog holds both legs low and the three integrators at their start state, so the bridge is released from a known state.

EN is asynchronous to CLK and passes two flip-flops before the state machine sees it. The state machine has four states (off, settling, running, stopping) and one 6-bit counter. Bias_en and drive_en are registers of their own, so no decoding glitch reaches the analog side. RST_N clears every register at once and needs no clock. It is released without a synchroniser, because on the first clock edge after release every register but the synchroniser's first stage loads its reset value again.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - EN
     - input
     - enable, asynchronous, high runs the amplifier
   * - CLK
     - input
     - 12.288 MHz sequencer clock
   * - RST_N
     - input
     - asynchronous reset, active low, clears both outputs at once
   * - bias_en
     - output
     - enable of the bias generator
   * - drive_en
     - output
     - arms the gate drivers through the stream watchdog, and releases the integrators' hold

All five pins are VIO logic.

Sequence
--------

One clock period is 81.38 ns.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Reason
   * - EN rises to bias_en rises
     - 2 to 3 periods (163 to 244 ns)
     - the two-flop synchroniser
   * - bias_en rises to drive_en rises
     - 64 periods (5.21 µs)
     - the start-up bench gave 1.12 µs at tt, 1.63 µs at ss_hot, 1.34 µs at ss_cold and 0.79 µs at ff_cold (worst of a 10 ns step and a 1 ms ramp of AVDD), and the integrators' OTAs settle under the hold after that, so the count is about three times the slowest start
   * - EN falls to drive_en falls
     - 2 to 3 periods
     - the synchroniser
   * - drive_en falls to bias_en falls
     - 4 periods (326 ns)
     - the drivers hold both legs low within a few nanoseconds, so the bridge is muted long before the bias powers down

If EN falls while the bias settles, the sequencer goes straight to the stopping count, and drive_en never rises. If EN returns while the bias powers down, the settling count restarts from zero with the bias still enabled, so bias_en does not toggle. An EN pulse shorter than a clock period is either missed by the synchroniser or runs a full, clean power-up or power-down.

Testbenches
-----------

The self-checking testbench (``logic/celda_seq_tb.sv``) runs the sequencer around the real-number model, built with Verilator 5. The model gives it what the sequencer acts on. ``model/celda_bias.sv`` is the bias start-up, whose current ramps to its level over a start time after bias_en rises and drops at once when bias_en falls. The testbench sets that time to 1.63 µs, the start-up bench's slowest corner. Celda_amplifier has an enable input, and while it is low both legs are held low (each output at its NMOS drop) and the three integrators are held at their start state, all released together. Celda_model ties the enable high, so every existing model figure is unchanged. The model bench gave the same figures before and after the change, with every model record identical byte for byte (Results).

The testbench checks every release against the model's bias and the stated count, and every bias power-down against the mute. It checks that the model's bridge is held low and int1 at its start state whenever drive_en is low, that the loop switches after each release, and that both outputs are low just after RST_N falls. Its tests are power-up and power-down at several clock phases, EN pulses while the bias settles and while it powers down, EN glitches shorter than a period, reset in each phase of the sequence, reset released with EN already high, and 200 random EN toggles with a fixed seed. After every EN edge that then holds, the outputs must reach their state within the synchroniser's three periods and the count. Every failed check prints what failed and when, and the testbench prints ``failures = N``.

The reset test (``logic/celda_seq_reset_tb.sv``) runs the sequencer in Icarus Verilog (``iverilog -g2012``). It starts with EN unknown and no clock, applies RST_N, and then samples both outputs at every clock edge and after every output change, through a power-up, a power-down, reset with the clock stopped in eight phases of the sequence, and a reset released on a clock edge. It prints ``reset_unknowns = N``, the number of samples with an X or Z on an output. With the reset taken off drive_en in a copy of the design, it reported 156.

``scripts/logic_bench.tcl`` builds and runs both and prints ``failures`` and ``reset_unknowns``, so both are figures of the command bench ``logic``. It exits non-zero when a build fails, a run stops before its end, or a figure is printed other than once.

Flow
----

``scripts/flow.tcl`` runs the kit's stock OpenROAD flow (ORFS under ``$FLOW_HOME``, platform ihp-sg13g2) on two cores. It writes ``config.mk`` and the constraints into its run folder (``build/flow`` by hand, under the run's folder in sign-off), with both corners repaired (``CORNERS = slow fast``), the slow and fast Liberty files of the platform, a 0.1 ns hold margin, a 150 µm square die and a clock tree of clusters of at most 8. The constraints set an 81.38 ns clock with a 5% derate (``set_timing_derate -early 0.95`` and ``-late 1.05``), 0.25 ns of clock uncertainty, false paths from EN and RST_N, and 16.3 ns of output delay on both outputs. After the flow, it times the routed design with its extracted parasitics one corner at a time, and prints the worst of setup and hold slack at each (``slack_slow_ns``, ``slack_fast_ns``) and ``violations``, the detailed router's last violation count (or the DRC report's entries where it lists more) plus the antenna violations of the last check. A missing report or an unparsed line exits non-zero. The parsing is in ``scripts/logic_reports.tcl``, with tests in ``tests/test_logic_reports.tcl``.

Results
-------

From ``signoff sim signoff/celda.toml logic --corner tt`` on commit 939cf07 and ``signoff sim signoff/celda.toml flow --corner tt`` on commit 975c3e7, whose sequencer and flow script are the same (2026-12-24). The logic figures come from the RTL around the model, and the flow figures from the routed layout with its extracted parasitics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - logic_bench (``logic.failures``)
     - 0
     - 0
   * - logic_reset (``logic.reset_unknowns``)
     - 0
     - 0 in 1165 samples
   * - logic_slack_slow (``flow.slack_slow_ns``)
     - ≥ 0 ns
     - 0.604 (hold, a register-to-register path; setup 64.03)
   * - logic_slack_fast (``flow.slack_fast_ns``)
     - ≥ 0 ns
     - 0.108 (hold, the same path; setup 64.51)
   * - logic_routed (``flow.violations``)
     - 0
     - 0 (routing and antennas)

In the testbench, bias_en rose 2.01 to 3.00 periods after EN, the drivers were released 5.37 to 5.45 µs after EN and 3.58 µs after the model's bias had settled, drive_en fell 2.02 to 2.59 periods after EN, and bias_en fell exactly 4 periods after drive_en. The synthesised design has 77 cells (1294 µm²), 18% of its core. The flow took about 95 s.

The model bench (``signoff sim signoff/celda.toml model --corner tt``, int1 extracted, 2026-12-24) gave THD+N of 0.0015% at 50 mW, 275.7189 mW at 1% THD+N and 91.8065 dB of ripple rejection at 1 kHz, both with the model of commit d7d3685 and with that of commit 975c3e7, which adds the enable and the bias start-up, and its 17 model records were identical. It was run at tt only.

The planted fault ``seq_release_early`` sets the count to 16 periods (1.30 µs), sized from the typical start. On a patched copy of commit 939cf07, ``signoff sim signoff/celda.toml logic --corner tt`` printed ``failures = 98`` (the first: drivers released with the model's bias at 0.80 of its level), so logic_bench fails.

In ngspice
----------

``cells/celda_seq.spice`` runs the same RTL inside ngspice through the XSPICE d_cosim model, for a whole-loop wake-up run. ``make build`` compiles it with Verilator's vlnggen into ``build/cosim/celda_seq.so``. The pins pass as one 3-bit input vector and one 2-bit output vector (``logic/celda_seq_cosim.sv``), because vlnggen orders the ports of its top by its own rules. Adc_bridge inputs switch at half of VIO, and dac_bridge outputs swing from 0 to VIO with 300 ps edges behind about 2 kΩ of rppd, the output resistance of a small 1.2 V cell. The outputs are referred to ground and the input thresholds to agnd, so a deck must hold agnd at ground. Instantiate it as::

    .include cells/celda_seq.spice
    Xseq en clk rst_n bias_en drive_en vio agnd celda_seq

Its deck ``benches/seq_cosim.sp`` drives a 12.288 MHz clock with 0.5 ns edges behind 200 Ω, releases RST_N at 0.3 µs and steps EN at 1 µs, and loads bias_en with the bias generator and drive_en with the enable gates of both gate drivers. ``signoff sim signoff/celda.toml seq_cosim --corner tt`` (commit 975c3e7, 2026-12-24) printed ``bias_delay_ns = 242.98``, ``release_us = 5.4513`` and ``drive_edge_ps = 278`` (10 to 90%), schematic with the bias generator's transistors.

The cost comes from the clock edges, not from d_cosim. The same deck run by hand to 40 µs (ngspice directly on the sign-off's deck, with seven other runs on the machine) took 9.99 CPU-s and 28,707 time points with the sequencer, 9.29 CPU-s and 28,577 points with its outputs from sources instead, and 5.66 CPU-s and 20,028 points with the clock held low. The d_cosim instance itself costs about 0.02 CPU-s per µs, and the clock's 0.5 ns edges add about 215 time points per µs. In a whole-loop run each point costs the loop's price, so a wake-up run with CLK will take more time per µs than the loop alone. That was not run.
