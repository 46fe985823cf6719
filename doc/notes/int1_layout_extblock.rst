EXTBlock hints in the wrong units
=================================

Magic writes rppd without EXTBlock (111/0), so the celda_int1 script gives each rppd cell the property MASKHINTS_EXTBLOCK, a rectangle equal to the resistor's pSD. In the first cut the rectangle came out 45 um larger on every side and covered the transistor rows, and LVS lost the PMOS wells under it. The property value is read in the units that are set when it is given, and the script had given internal units while Magic was set to microns.

The script now switches to internal units around the ``property`` command. The EXTBlock of each resistor then equals its pSD, the GatPoly grown by 0.18 um.
