Wire loads in the drawn integrator's schematic
==============================================

``signoff run signoff/celda_int1.toml`` fails LVS with the line "the schematic holds ideal elements, which can't be drawn", listing the cparasitic wire loads XC1 to XC4 of celda_int1, XC1 to XC6 of celda_ota and XC1 to XC3 of celda_trim_dac. A drawn block's schematic must hold devices only, while its extraction carries the real wiring.

The wire loads were taken out of the three schematics, and scripts/trim_dac_netlist.tcl no longer writes those of the trim DAC. LVS then matches (165 devices and 17 ports). Celda_int2 and celda_int3 also use celda_ota, so their OTAs lose the internal estimates (10 fF on x1n, x1p, cmc and vcs, against 0.6 pF of Miller capacitance), while their own wire loads at the virtual grounds and outputs stay.
