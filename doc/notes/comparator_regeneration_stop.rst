Comparator regeneration stop
============================

In 1 of 30 runs of the comparator bench at tt with the kit's mismatch models, the slow triangle stopped with "timestep too small" at the first regeneration, naming node ibias. A cap_cmim of 5 um or 10 um square from ibias to avdd let that sample finish, but with the 10 um capacitor another sample stopped at the same edge, naming node f. The capacitor was therefore not kept. The corner runs finish, and the bench fails with "triangle run stopped early" whenever a run ends before its stop time, so a stop can't pass as a result.

This looks like the Newton failure described in Whole-loop time step, where a NaN enters the solution at a comparator or bridge edge. With ``set ngdebug`` the stopped run reports node ibias as NaN during the operating point, which gmin stepping recovers. The device that first returns NaN has not been found.
