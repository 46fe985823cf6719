Bridge transient stopped at the first dead time
================================================

The first whole-loop transients stopped with "timestep too small" at the first bridge edges that carried inductor current through the dead time. In the dead time the inductor slews the output past the rail, and the switch's body diode must take the current.

The bridge switches were single PSP instances with 320 and 600 fingers. A one-leg testbench with ideal gate drive and 0.2 A in the inductor reproduced the stop, and the same width split into eight repeated instances of 40 and 76 fingers (20 um each) ran through. The split leg also clamps the output 0.9 V closer to the rail, so the large-ng instance misrepresents the diode as well as stalling the solver. The bridge is now eight repeated instances per switch, with the total widths unchanged.
