Sequencer flow stopped at the power grid
========================================

Failure
-------

The first run of ``scripts/flow.tcl`` stopped in the floorplan's power grid step with ``PDN-0185``: insufficient width (49.44 µm) to add straps on TopMetal1. The die was 90 µm square with a 50 µm core.

Cause
-----

The platform's grid places TopMetal1 and TopMetal2 straps 2.2 µm wide at a 75.6 µm pitch from a 13.6 µm offset, inside a ring on the same layers. A 50 µm core leaves no room for them once the ring is placed. The sequencer itself needs only about 1300 µm² of cells.

Fix
---

The die is 150 µm square with a 100 µm core, so the platform's grid is used as it is. The flow then ran to its end with 18% utilisation and no routing or antenna violation.
