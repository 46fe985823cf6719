Gate driver operating point
===========================

The DC operating point of benches that hold the gate driver did not converge
at ss_cold (comparator bench) and at tt (deadtime bench). Gmin and source
stepping both fail, and the transient operating point stops with a time step
that is too small. The cause was not isolated, and the driver's large final
stages and the two sensing loops are the likely suspects.

The benches now seed the four power gates with ``.nodeset`` at the state of
the first input level, which makes the operating point converge. Any deck that
instantiates the driver should do the same until the driver itself converges
unaided.
