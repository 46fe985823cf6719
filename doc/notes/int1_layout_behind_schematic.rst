Drawn int1 behind its schematic
===============================

On commit 1a6bd86 every testbench that holds int1 (ota, ota_supply, trim, noise and the whole-loop testbenches) gives no figure. signoff reports that ``build/extracted/celda_int1.spice`` is not an extraction of this cell: XCP and XCN have 9990 µm² of cap_cmim in the schematic and 3329.3 µm² in the layout, and the OTA's XM7 is 160 µm wide in the schematic and 80 µm in the layout. This was seen in ``signoff sim sweeps/crossings.toml ota comparator --corner tt_wcs`` after a fresh ``make build``.

That commit raised int1's integrating capacitors from 5 to 15 pF and doubled the OTA's output current sources in ``cells/``, and ``layout/celda_int1.tcl`` still draws the earlier sizes, because it holds its own device sizes rather than reading them from the schematic.

The fix is to redraw int1 with the 15 pF capacitors and the 160 µm output sources (16 fingers of 10 µm per side in its PMOS row) and to rerun DRC and LVS on ``signoff/celda_int1.toml``. Until then only ``--schematic`` runs of ``signoff sim`` give figures for these testbenches. The redraw is not done yet.
