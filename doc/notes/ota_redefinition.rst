Two copies of celda_ota
=======================

Every whole-loop log of the first cut showed "redefinition of .subckt celda_ota, ignored". The netlist that signoff writes for a listed cell carries the cell's children, so celda_int1's schematic brought its own copy of celda_ota, and the listed celda_ota added a second one. ngspice keeps the first definition, which was int1's copy. Both came from cells/celda_ota.spice, so the circuit simulated was the one meant.

Int1 is now simulated from its extraction, which is flat and defines no subcircuit of its own. The tone run at tt of the CI run on commit 97205b3 holds one definition of celda_ota, used by int2 and int3, and its log has no redefinition warning. The extracted int1 is shown to be simulated by the nets named a_X_Y# in that run's netlist, which exist only in Magic's extraction.
