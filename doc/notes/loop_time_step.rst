Whole-loop time step
====================

With the default maximum step (the print step of 20 ns) the whole-loop transients still stopped with "timestep too small" after 2 to 38 us, once at a bridge edge and once as the comparator's cross-coupled load began to regenerate after a long step. Looser tolerances (chgtol, abstol, vntol, trtol) only moved the stop.

A maximum step of 2 ns ran 40 us of the loop at typical without a stop. Every whole-loop testbench sets it in its ``tran`` line. It costs about 8 s of CPU for each microsecond of the loop.
