Whole-loop operating point
==========================

The whole amplifier has no stable DC operating point of its own, because the loop switches at the stream carrier by design. Without help, ngspice spent two minutes in gmin and source stepping, fell back to a transient operating point and stopped with "timestep too small" at the battery node.

The first cut therefore started every whole-loop transient with ``uic`` from all nodes at zero. That start later stopped at its first time point at ff_cold, and the 50 us it needed to settle made every record long.

Every whole-loop testbench now computes an operating point with the working point held by ``.ic``: the battery, the filter capacitors and both bridge outputs, and every node of the loop filter that the schematic names, with int3's outputs held 0.2 V apart so that the comparator's latch starts decided. With those nodes held the operating point converges without stepping, and the transient starts from it. The idle testbench checks that the bridge switches, because a failed operating point can leave it stuck.
