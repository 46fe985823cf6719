OTA bandwidth below target
==========================

The first cut of celda_ota, with 1.2 pF Miller capacitors and 1 um first-stage loads, gave 22 MHz of unity-gain bandwidth and 69 dB of gain at tt. The Miller capacitors were too large for the 15 uA input devices, and the short loads limited the first-stage gain.

The capacitors were reduced to 0.6 pF and the first-stage loads and CMFB diodes lengthened to 2 um. You should now see at least 32 MHz and 73 dB at every corner in the int2 network.
