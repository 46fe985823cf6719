Bridge transient stopped at the first dead time
================================================

The first whole-loop transients stopped with "timestep too small" at the first bridge edges that carried inductor current through the dead time. In the dead time the inductor slews the output past the rail, and the switch's body diode must take the current.

The bridge switches were single PSP instances with 320 and 600 fingers. A one-leg testbench with ideal gate drive and 0.2 A in the inductor reproduced the stop, and the same width split into eight repeated instances of 40 and 76 fingers (20 um each) ran through. The split leg also clamps the output 0.9 V closer to the rail, so the large-ng instance misrepresents the diode as well as stalling the solver. The bridge is now eight repeated instances per switch, with the total widths unchanged.

The split was later changed to two instances of 304 and 160 fingers per switch. Run by hand on the bridge alone with ideal gate drive behind the board, ten runs each with the edges shifted a little from run to run, eight instances per switch stopped with "timestep too small" in 6 of 20 runs (20 and 2 ns maximum step) and four instances in 9 of 20, while two instances stopped in none of 40. Two instances are still below the 320 fingers at which a single instance lost its clamp. The body diode's DC drop at 0.2 A is 0.85 V with eight instances and 0.87 V with two, and the output's overshoot above PVDD when 0.2 A commutates in a 10 ns dead time is 0.99 V and 1.16 V. The overshoot grows with the fingers per instance, although the total width is the same, so part of the bridge stress above PVDD is an artefact of how the kit's model scales the junction with ng.
