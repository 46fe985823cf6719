Whole-loop start at high duty
=============================

Failure
-------

A whole-loop run at a crossing corner with the stream at high duty stopped at its first time point with "timestep too small". Run again on 2026-12-24 with the starts testbench at 98% duty at the nine corners of the start table, the old start stopped at ss_cold_3v6 at 30 ps, naming node decouple (Whole-loop starts).

Cause
-----

The operating point held int3's outputs 0.2 V apart in one fixed direction, so the comparator's latch started with leg A low and leg B high. The board held OUTA above and OUTB below mid-rail, with the receiver's current in the inductors, whenever the duty was above 50%. At t = 0 the bridge drove both outputs across the rail against that current, and the clamps and the decoupling took the whole inductor current in one step.

Fix
---

The start include sets ``start_side`` from the sign of the receiver's DC, and int3's outputs are held apart in that direction, so the comparator starts in the state that the held outputs imply. With it, the starts testbench reached 10 µs at 2, 20, 80 and 98% duty at every locked corner and crossing (Whole-loop starts). ``start_side`` stays a deck parameter, so that a run can set the old direction.

Start beyond the tracking range
-------------------------------

With the watchdog and the hold switches in the core, the start table stopped once more at its first time point, at tt_wcs and 98% duty (commit 133f454, "timestep too small" at an inner node of int3's OTA, 5 ps into the run). The operating point held OUTA at 3.38 V and OUTB at −0.08 V, beyond both rails, because the ripple testbench set the receiver's DC to G·VIO·(2d − 1) through the filter's divider, 3.23 V at 98% duty, and the bridge cannot deliver that from 3.3 V. The start therefore disagreed with itself at the bridge, and the clamps and the first step carried the difference. The testbench now limits the receiver's DC to 97% of the supply through the divider, the level a clipped loop holds, so the start lies inside the rails at every duty. With that limit the run reached 10 µs at tt_wcs and tt at 2% and 98% duty, and the full start table was run again (Whole-loop starts). Duties inside the tracking range start as before.
