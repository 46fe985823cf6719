Slow operating point on the extracted integrator
================================================

The first ota bench on the extracted celda_int1 took 107 s at tt, against 3 s on the schematic. Each of its three analyses spent about 28 s on the operating point: the plain Newton start failed and ngspice fell back to gmin stepping. The extraction adds 138 floating resistor bodies, which signoff ties to ground through 1e15 ohm, and the mux branches that are switched off float behind their switches.

The configuration's ngspice options now add ``rshunt=1e12 noopiter``, which shunts every node by 1 TOhm and starts the operating point with gmin stepping. A run takes 22 s at tt, and pm_deg agrees with the first run within 0.001 deg. KLU was tried as well and converged to a wrong operating point, which the bench's bridge check refused.
