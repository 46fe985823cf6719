Bridge transient stopped at the first dead time
================================================

The first whole-loop transients stopped with "timestep too small" at the first bridge edges that carried inductor current through the dead time. In the dead time the inductor slews the output past the rail, and the switch's body diode must take the current.

The bridge switches were single PSP instances with 320 and 600 fingers. A one-leg testbench with ideal gate drive and 0.2 A in the inductor reproduced the stop, and the same width split into eight repeated instances of 40 and 76 fingers (20 um each) ran through. The split leg also clamps the output 0.9 V closer to the rail, so the large-ng instance misrepresents the diode as well as stalling the solver. The bridge is now eight repeated instances per switch, with the total widths unchanged.

The split was later changed to two instances of 304 and 160 fingers per switch. Run by hand on the bridge alone with ideal gate drive behind the board, ten runs each with the edges shifted a little from run to run, eight instances per switch stopped with "timestep too small" in 6 of 20 runs (20 and 2 ns maximum step) and four instances in 9 of 20, while two instances stopped in none of 40. Two instances are still below the 320 fingers at which a single instance lost its clamp. The body diode's DC drop at 0.2 A is 0.85 V with eight instances and 0.87 V with two, and the output's overshoot above PVDD when 0.2 A commutates in a 10 ns dead time is 0.99 V and 1.16 V. The overshoot grows with the fingers per instance, although the total width is the same, so part of the bridge stress above PVDD is an artefact of how the kit's model scales the junction with ng.

Where the overshoot comes from
------------------------------

The kit's MOS model linearises each junction above its explosion current IMAX, which the high-voltage PMOS card sets to 2.45 mA per instance whatever the instance's area (JUNCAP2 computes the linearisation voltage from IMAX over the saturation current of the whole junction). Run by hand at typical with the channel held off (gate tied to the drain), one bridge PMOS instance of 6080 um and 304 fingers conducts 0.84 mA at 0.8 V forward, 4.2 mA at 1.0 V and only 15.8 mA at 1.6 V, a slope of about 20 mS above the knee. Eight instances of 760 um carry 1.9, 22.5 and 107 mA at the same voltages. So at the bridge's 0.2 to 0.3 A the body diode of the model carries almost nothing. The reading that follows was not separated in a run: in the dead time the inductor current can then only flow through the switch's channel in reverse, with its gate at the rail, at a drop of about one threshold plus the overdrive that the current needs, and that is the excess over one diode drop, 1.66 V at ss_hot and 1.79 V at ss_cold in the CI run on commit cf3d497 (extracted int1).

The excess is an artefact of the model card rather than of the design: the drawn junction of a 12 mm switch is several thousand square microns, and an exponential diode of that area would be expected to clamp near 0.8 V; no silicon figure was read for it. The kit's antenna diodes are no clamp for this current (a series resistance of 219 kohm and a high-injection knee of 0.14 uA, each scaled by the area in square microns), and splitting the switch into more instances raises the total IMAX but made the bridge stop more often (above). The kit's Schottky diode has 1.36 kohm per unit, but its units can be arrayed, and that is the clamp used now (Rail clamps).

Rail clamps
-----------

Since 2026-12-23 each bridge output has six ``schottky_nbl1`` arrays of 10 by 10 units (Nx = Ny = 10, the largest array the kit's PCell draws) to PVDD and six to PGND, 24 arrays in ``celda_hbridge``. One array has 13.6 ohm in series, so the six of one clamp take 0.26 A at 1.0 V at tt, where the off switch's reverse channel alone held the output 1.2 V past the rail at ss_hot (below). Signoff already loads the Schottky model at every corner (``cornerDIO.lib``, dio_tt, dio_ss or dio_ff, as a one-line probe deck through a scratch configuration showed), so ``[spice]`` needs no include.

The table gives one array's forward current and its leakage at the corner's supply, from a DC sweep through ``signoff sim`` on a scratch configuration.

=========  ==========  ==========  ==============
Corner     at 0.6 V    at 1.0 V    leakage at VDD
=========  ==========  ==========  ==============
tt         16.0 mA     43.3 mA     13.1 uA
ss_hot     15.1 mA     38.0 mA     24.0 uA
ss_cold    15.3 mA     46.9 mA     1.6 uA
ff_cold    16.7 mA     48.4 mA     7.6 uA
=========  ==========  ==========  ==============

Twelve arrays are reverse biased at any time, so the clamps draw 0.16 mA from the battery at tt and 0.29 mA at ss_hot. The model gives each array 110 to 170 fF, 1.3 to 2 pF on each output, whose switching loss is below 0.1 mW. From the PCell's pitch of 3 by 2 um per unit, an array is roughly 35 by 25 um, about 0.02 mm2 for the 24; no layout was drawn.

Where the peak sits in the dead time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch testbench held both gate drivers, the bridge and the board's output filter, with the battery behind 0.1 ohm and 2 nF on the die as in the deadtime bench. The legs were driven in antiphase at 20% duty through 200 ohm, and the receiver was lowered to 5 ohm so that 0.32 to 0.42 A commutates. Without clamps, at ss_hot, leg A's output rose 1.82 V above PVDD within 0.6 ns of the NMOS gate passing its threshold, and settled at 1.22 V until the PMOS turned on 3.9 ns later. At the peak the off PMOS's gate stood about 0.6 V above PVDD, pulled up through the switch's gate-drain capacitance faster than the driver's last stage holds it. So the peak is the reverse channel plus this gate bounce, and it comes early in the dead time.

The peaks of that testbench (schematic cells of commit 1a6bd86 with the arrays placed in the testbench, 40 us with the figures over 20 to 40 us) are listed below. "Above" is leg A above PVDD and "below" is leg B below PGND, each with the largest current in its inductor, which the clamps change by less than 1 mA.

=========  ======  ==============  ==============
Corner     Arrays  Above           Below
=========  ======  ==============  ==============
tt         0       1.81 V, 0.42 A  1.97 V, 0.38 A
tt         6       1.11 V          0.90 V
ss_hot     0       1.82 V, 0.35 A  1.86 V, 0.32 A
ss_hot     6       1.11 V          0.84 V
ss_cold    0       1.86 V, 0.39 A  1.96 V, 0.35 A
ss_cold    4       1.30 V          1.01 V
ss_cold    6       1.10 V          0.90 V
ss_cold    8       0.96 V          0.83 V
=========  ======  ==============  ==============

At ff_cold this testbench stopped with "timestep too small" at 12.80 us without clamps and at 2.80 us with six arrays (0.81 us at a 1 ns maximum step), at input edges, so it gave no ff_cold figure (Whole-loop time step). Six arrays were chosen for a margin of about 0.4 V at a third more current than the tone run carries.

A shorter dead time does not help. With the drivers' sense capacitors cut from 9 to 5 um square, the dead time at ss_cold in the scratch testbench fell from 2.41 to 2.98 ns to 1.56 to 1.91 ns, and both peaks stayed at 1.860 and 1.961 V to the millivolt, because the peak comes 0.6 ns into the dead time and dead_time_min keeps every dead time above 1 ns. The gate driver was left as it was.

Results
~~~~~~~

You can repeat the whole-loop figures with ``signoff sim signoff/celda.toml tone --corner ss_cold --schematic --out build/tone_ss_cold`` (and the other corners). They come from the schematic, int1 included, because the drawn int1 no longer matches its schematic (Int1 layout behind its schematic), so signoff refuses its extraction. The runs without clamps are commit 1a6bd86, and the runs with clamps are commit 74a34ef.

=========  ======  =========  ==========  ========  =======  =======
Corner     Clamps  Overshoot  Efficiency  Gain      Edges    VDS max
=========  ======  =========  ==========  ========  =======  =======
tt         none    1.697 V    88.38%      8.943 dB  2.000    4.986 V
tt         24      0.675 V    88.16%      8.943 dB  2.000    3.964 V
ss_hot     none    1.663 V    86.55%      8.945 dB  2.000    4.651 V
ss_hot     24      0.692 V    86.21%      8.945 dB  2.000    3.681 V
ss_cold    none    1.787 V    88.18%      8.944 dB  2.000    4.775 V
ss_cold    24      0.685 V    88.20%      8.944 dB  2.000    3.679 V
ff_cold    none    1.723 V    89.19%      8.943 dB  2.000    5.312 V
ff_cold    24      0.672 V    89.05%      8.943 dB  2.000    4.262 V
=========  ======  =========  ==========  ========  =======  =======

The efficiency drops by 0.34 points at ss_hot, about what the clamps' leakage at 85 C costs (0.29 mA at 3 V against 172 mW from the battery), and by 0.22 and 0.14 points at tt and ff_cold. All eight runs went through without "timestep too small", and each took 530 to 560 s of wall time on one core with or without clamps. The schematic runs at tt and ff_cold went through before the clamps too, so the clamps are not what carries them; the CI stops at those corners were on the extracted int1 of commit f8a4d90.

The deadtime bench with the clamps (commit 74a34ef, schematic) gave these dead times, within 0.07 ns of the figures before.

=========  ========  ========
Corner     Minimum   Maximum
=========  ========  ========
tt         2.252 ns  2.495 ns
ss_hot     3.263 ns  3.804 ns
ss_cold    2.535 ns  3.002 ns
ff_cold    1.598 ns  1.716 ns
=========  ========  ========

With the planted fault of sensing before the final stage applied, the same bench gave a minimum of -0.207, -0.183, -0.188 and -0.228 ns at these corners, so the fault is still caught. The bridge bench's on-resistance at ss_hot moved from 1.1436 to 1.1451 ohm through the clamps' leakage. The idle bench at tt (``signoff sim signoff/celda.toml idle --corner tt --schematic``) gave 1.031 mA without clamps and 1.188 mA with them, against 2 mA, all of the 0.157 mA on PVDD.
