Wire loads in the drawn integrator's schematic
==============================================

``signoff run signoff/celda_int1.toml`` fails LVS with the line "the schematic holds ideal elements, which can't be drawn", listing the cparasitic wire loads XC1 to XC4 of celda_int1, XC1 to XC6 of celda_ota and XC1 to XC3 of celda_trim_dac. A drawn block's schematic must hold devices only, while its extraction carries the real wiring.

The wire loads must leave the three schematics, and scripts/trim_dac_netlist.tcl must stop writing those of the trim DAC. Celda_int2 and celda_int3 also use celda_ota, so they lose the OTA's internal loads (10 fF on x1n, x1p, cmc and vcs) unless they get an OTA of their own. With the three schematics stripped in a scratch copy, LVS matches (165 devices and 17 ports).
