Integrating capacitor units at the generator's limit
====================================================

The integrating capacitors of celda_int1 grew to 15 pF per side (99.95 um square in the schematic). In the layout each side is split into equal cmim units that sit in common centroid with the other side. A trial unit of 49.95 um, four per side, came out 30 um square: the kit's Magic generator for cap_cmim limits w and l to 30 um, prints "Capacitor width must be <= 30.0" and goes on with the clamped size. Four such units would give about 5.4 pF per side, and the build carries on without an error, so only LVS would see the sizes.

Each side is now twelve units of 28.85 um, the unit of the earlier 5 pF layout. Twelve units hold 9988 um2 against the schematic's 9990 um2, and the kit's model gives 15.04 pF for them against 15.00 pF, the difference being the units' extra perimeter. The 24 units sit in three rows of eight:

::

    A B B A A B B A
    B A A B B A A B
    A B B A A B B A

Each side has four units in every row, and every row reads the same from both ends, so both centroids fall on the middle of the block. The Miller capacitors end the lowest row and the output sense capacitors the middle one. When C1 grew to 18 pF (109.49 um square in the schematic), each side became sixteen units of 27.37 um in four rows of eight, the fourth row repeating the second. The units hold 11986 um2 against the schematic's 11988 um2, and the model gives 18.05 pF for them against 18.00 pF. The extra row makes the cell 31 um taller.

The kit's KLayout PCell allows a cmim of up to 8 pF, so the 30 um limit belongs to the Magic generator and not to the design rules. After you change a unit, check the cap_cmim sizes in ``build/extracted/celda_int1.spice``.
