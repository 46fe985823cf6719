Whole-loop operating point
==========================

The whole amplifier has no stable DC operating point, because the loop oscillates at the stream carrier by design. ngspice spent two minutes in gmin and source stepping, fell back to a transient operating point and stopped with "timestep too small" at the battery node.

Every whole-loop testbench now starts its transient with ``uic``, from all nodes at zero and the battery connected, which is a power-up with a 10 ns supply step. The bias starts within about 2 us, and the records leave 50 us before the measurement window.
