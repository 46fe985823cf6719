Bridge transient stopped at the first dead time
================================================

The first whole-loop transients stopped with "timestep too small" at the first bridge edges that carried inductor current through the dead time. In the dead time the inductor slews the output past the rail, and the switch's body diode must take the current.

The bridge switches were single PSP instances with 320 and 600 fingers. A one-leg testbench with ideal gate drive and 0.2 A in the inductor reproduced the stop, and the same width split into eight repeated instances of 40 and 76 fingers (20 um each) ran through. The split leg also clamps the output 0.9 V closer to the rail, so the large-ng instance misrepresents the diode as well as stalling the solver. The bridge is now eight repeated instances per switch, with the total widths unchanged.

The split was later changed to two instances of 304 and 160 fingers per switch. Run by hand on the bridge alone with ideal gate drive behind the board, ten runs each with the edges shifted a little from run to run, eight instances per switch stopped with "timestep too small" in 6 of 20 runs (20 and 2 ns maximum step) and four instances in 9 of 20, while two instances stopped in none of 40. Two instances are still below the 320 fingers at which a single instance lost its clamp. The body diode's DC drop at 0.2 A is 0.85 V with eight instances and 0.87 V with two, and the output's overshoot above PVDD when 0.2 A commutates in a 10 ns dead time is 0.99 V and 1.16 V. The overshoot grows with the fingers per instance, although the total width is the same, so part of the bridge stress above PVDD is an artefact of how the kit's model scales the junction with ng.

Where the overshoot comes from
------------------------------

The kit's MOS model linearises each junction above its explosion current IMAX, which the high-voltage PMOS card sets to 2.45 mA per instance whatever the instance's area (JUNCAP2 computes the linearisation voltage from IMAX over the saturation current of the whole junction). Run by hand at typical with the channel held off (gate tied to the drain), one bridge PMOS instance of 6080 um and 304 fingers conducts 0.84 mA at 0.8 V forward, 4.2 mA at 1.0 V and only 15.8 mA at 1.6 V, a slope of about 20 mS above the knee. Eight instances of 760 um carry 1.9, 22.5 and 107 mA at the same voltages. So at the bridge's 0.2 to 0.3 A the body diode of the model carries almost nothing. The reading that follows was not separated in a run: in the dead time the inductor current can then only flow through the switch's channel in reverse, with its gate at the rail, at a drop of about one threshold plus the overdrive that the current needs, and that is the excess over one diode drop, 1.66 V at ss_hot and 1.79 V at ss_cold in the CI run on commit cf3d497 (extracted int1).

The excess is an artefact of the model card rather than of the design: the drawn junction of a 12 mm switch is several thousand square microns, and an exponential diode of that area would be expected to clamp near 0.8 V; no silicon figure was read for it. The kit has no clamp device fit for the current (its antenna diodes have a series resistance of 219 kohm and a high-injection knee of 0.14 uA, each scaled by the area in square microns, and its Schottky has 1.36 kohm per unit), and splitting the switch into more instances raises the total IMAX but made the bridge stop more often (above). Nothing was changed; the bridge_overshoot row stays missed and listed.
