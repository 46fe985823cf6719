Dead time too short
===================

The first cut of the gate driver gave 1.1 ns of dead time at tt and 1.27 ns
at ff_cold, against the 1.5 to 4 ns design window. The sense inverters
switched within a few hundred picoseconds of the gate crossing its threshold.
A 9 um by 9 um MIM capacitor on each sense inverter output, charged by that
inverter's weak device, now sets most of the dead time.
