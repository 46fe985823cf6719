Guard rings too close to one-sided gates
========================================

The first cut of the celda_int1 layout placed every transistor from the kit's Magic generator with its guard ring and with gate contacts at the top end only, so that the source and drain stubs could leave downward. KLayout then reported pSD.j and pSD.j1 on all 701 NMOS fingers and pSD.i and pSD.i1 on all 55 PMOS fingers. Without the lower contact row the generator moves the device 0.095 um down inside its ring, which leaves the ring's pSD 0.22 um from an NMOS gate and the PMOS pSD 0.22 um short of its gate, against 0.40 um inside ThickGateOx.

Every transistor is now generated with contacts at both gate ends and without its gate Via1 (viagate 0), so the lower gate pads are Metal1 only and the Metal2 stubs pass over them. The layout script draws its own Metal1 pad on each gate contact, 0.43 um wide or l - 0.12 um, whichever is larger, because the bare contacts alone fail M1.d. You should see zero DRC errors from ``signoff run signoff/celda_int1.toml``.
