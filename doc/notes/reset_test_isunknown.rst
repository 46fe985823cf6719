Reset test counted every sample as unknown
==========================================

Failure
-------

The first reset test in Icarus Verilog 13 printed ``reset_unknowns = 1165``, every sample, with both outputs printed as 0 or 1 in each of them.

Cause
-----

The test sampled ``$isunknown({bias_en, drive_en})``. In Icarus 13, ``$isunknown`` of a concatenation of known nets returned 1. A short test printed 1 for ``$isunknown({a, b})`` with the nets a and b at 0 and 1, and 0 for a known variable.

Fix
---

The test now takes the reduction XOR of both outputs and compares it with ``1'bx`` by case equality, which is X exactly when either output is X or Z. With that, the sequencer gives no unknown in 1165 samples, and a copy of the sequencer with the reset taken off drive_en gives 156.
