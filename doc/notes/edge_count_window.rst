Bridge edges counted in a fixed window
======================================

The tone run gave 2.025 bridge edges per stream period at ss_hot and ss_cold (CI run on commit cf3d497, extracted int1), that is 81 crossings of OUTA in a window of 40 stream periods, against exactly 2.

Cause
-----

The count was wrong, not the loop. Rerun by hand at ss_hot on the same netlist, the stream crosses 80 times between 25 and 125 us and OUTA 81 times. The bridge answers each stream edge 250 to 410 ns later, and the tone moves the stream's edges from period to period. At the start of the window the stream edge at 24.652 us lies outside it and the bridge's answer at 25.061 us inside; at the end both the stream edge at 124.099 us and the answer at 124.345 us lie inside. The plain count in a fixed window so gained one crossing that no stream edge in the window asked for. OUTB gives 81 as well. Between those ends every stream edge has exactly one answer.

Fix
---

``measure::edges_per_period`` counts the bridge's crossings between the stream's first and last crossing in the window and divides by the stream's intervals, so a bridge that answers each stream edge once gives exactly 2.000 wherever the window ends fall; an extra pulse or a missed edge still moves the figure (its tests in ``tests/test_measure.tcl``). The tone, ripple and mismatch benches write the stream with the bridge outputs and use it. On the ss_hot record above it gives 2.000 for OUTA and for OUTB.
