Operating point of the ota and segments benches
===============================================

Neither bench reached an operating point, so neither printed a figure. In the ota bench the int1 and int2 networks were loaded by whole celda_int2 and celda_int3 instances. Those integrators had no DC feedback apart from their clamps, so Newton iteration had no solution to settle on. In the segments bench each integrator was closed at DC by a choke from its output straight to its own virtual ground, and gmin and source stepping failed there as well.

The loads in the ota bench are now the next stage's input resistors, terminated at VIO, which is where the next virtual ground sits. In both benches every integrator is closed at DC by a 1 MH choke from its output to the far end of its input resistor. In the segments bench a 1 F capacitor carries the AC drive to that far end. Both benches now converge in well under a minute at every corner. They check the virtual grounds and output common modes after the operating point and stop with an error if these are off.

The old ota deck also read the voltage-injection vectors from the wrong plot and printed figures from a later plot. Note that in ngspice a vector made with let belongs to the plot that was current when it was made.
