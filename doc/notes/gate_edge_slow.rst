NMOS gate edge slow
===================

The NMOS gate rose in 1.66 ns (10 to 90%) at ss_hot, above the 1.5 ns edge
target. The final NMOS gate stage was widened to 520 um (PMOS) and 240 um
(NMOS), with the stage before it scaled to keep the taper. The edge has not been
measured again since that change.
