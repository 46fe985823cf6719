Sequencer testbench, first runs
===============================

Failure
-------

The first build of the testbench around the model stopped at its first time step with Verilator's ``DIDNOTCONVERGE`` (the active region did not converge after 100 tries). Once it ran, it reported 16,116 failures on a sequencer that was later found correct. Almost all were "bridge at 0.10 to 0.15 V while muted", and one was "drivers released with EN low".

Cause
-----

The testbench counted reset edges in ``always @(rst_n) reset_edges++``. Verilator treats such a block as combinational logic that reads and writes the same variable, so its scheduler never settled. The count now runs on ``posedge rst_n or negedge rst_n``.

The mute check required each bridge output to stay below 0.1 V while drive_en was low. With both legs low, each output sits at the inductor current times the NMOS on-resistance, and after a mute the filter's common mode, charged to half of PVDD, rings through the two NMOS switches. The model's outputs then reached 0.145 V with both legs held low, so the check was wrong, not the sequencer. It now checks that each output equals its NMOS drop (the leg held low), to 1 µV.

The EN check at release failed where an EN low pulse fell between two clock edges and was never seen by the synchroniser, so the sequencer rightly went on with the release. The release is now checked against the model's bias, the stated count and bias_en, not against EN's level at that instant.

Fix
---

With the three checks corrected, the testbench reports no failure on the sequencer and 98 on the planted count of 16 periods.
