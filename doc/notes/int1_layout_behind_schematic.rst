Int1 layout behind its schematic
================================

On commit 1a6bd86 the tone bench without ``--schematic`` stopped before it simulated, because signoff refused the extraction that ``make build`` writes to ``build/extracted/``. Every bench that holds int1 reads the same extraction. It reports that XCP and XCN are cap_cmim of 9990 um2 in the schematic and 3329.3 um2 in the layout, and that the OTA's XM7 is 160 um wide in the schematic and 80 um in the layout.

That commit grew the integrating capacitors from 57.7 to 99.95 um square (5 to 15 pF) and changed the OTA (XM7 and XM8 from 80 to 160 um, XRZP and XRZN from 40 to 30 um long), while ``layout/celda_int1.tcl`` still draws the earlier sizes. Signoff names the first differences it finds, so the list above need not be complete. The layout must be redrawn to the new sizes, and the int1 configuration must pass LVS again. Until then, you can run the whole-loop benches with ``--schematic`` only, and their figures come from the schematic.
