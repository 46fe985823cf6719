Testbench checks at a fixed 1.2 V
=================================

At the low-VIO crossing (ff_cold with VIO at 1.14 V) the ota and segments testbenches stopped before any figure with "output common mode away from vcm" and "loop filter away from its operating point" (``signoff sim sweeps/crossings.toml ota segments --corner ff_cold_vio_1v14``, 2026-12-23, commit 6ccc0be). Their operating points were right: the common modes stood at 1.140 V, where VIO puts them.

Cause
-----

The operating-point checks of the ota, ota_int1, ota_supply and segments testbenches compared the common modes with a fixed 1.2 V (and the ota testbench the virtual grounds of int2 and int3 with 1.1 to 1.3 V), and the comparator testbench held its input common mode at a fixed 1.2 V instead of int3's, which follows VIO. At the locked corners VIO is 1.2 V, so no CI run could show it.

Fix
---

Each check now compares with ``v(vio)`` within the same bound as before (50 mV for the common modes, 100 mV for the virtual grounds), and the comparator's input sits at ``{vio}`` (commit c8afae0). Rerun at ff_cold_vio_1v14 and tt on the schematic: ota_pm 49.43 and 53.09°, segment phase 0.126 and 0.141°, comparator hysteresis 98.73 mV at ff_cold_vio_1v14; at VIO = 1.2 V the figures are unchanged (ota_pm at tt 53.09° before and after).
