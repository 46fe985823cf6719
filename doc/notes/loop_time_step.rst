Whole-loop time step
====================

Every whole-loop testbench runs with a 2 ns maximum step. With 5, 10 or 20 ns the loop stops with "timestep too small" at its first comparator regeneration or its first bridge edges, and the 2 ns step is a workaround whose cause is not yet removed. The runs below were made by hand at typical, with the first-cut netlists, and are not part of CI.

What was seen
-------------

Each stop begins with one Newton failure at an edge, after which every shorter step fails too, down to 1e-20 s. With ``set ngdebug`` the stopped whole loop reports node ``supply`` as NaN on every retry, so once a NaN has entered the solution the run cannot recover at any step.

The stop needs a battery path that is not ideal. A 12 us run at a 20 ns step stopped at 5.1 us with the board as it is (0.1 ohm, 1 uF with 20 mohm), and ran through with an ideal battery, or with only the AVDD blocks on the board and PVDD on an ideal source. With PVDD on the board it stopped whether the drivers, the bridge, or both sat on the board, and with the PMOS wells tied to an ideal source. A package model (1 and 2 nH bond wires, 200 pF and 20 pF on the die) and a die capacitor of 100 pF, 300 pF or 1 nF at the supply pin stopped as well.

The options itl4 = 100, gmin = 1e-10, rshunt = 1e10, vntol = 1e-4 with abstol = 1e-9, reltol = 1e-3, the trapezoidal method and the sparse solver instead of KLU all stopped at the same edge. Gear with maxord = 1 and trtol = 1 ran through but took five times and twice the CPU of the 2 ns step.

The bridge alone with ideal gate drive behind the board stops too, so the loop is not needed to show it. Over ten runs each, with every edge moved by a few tenths of a nanosecond from run to run, the bridge of eight instances of 76 fingers per switch stopped in 5 of 10 runs at a 20 ns step and in 1 of 10 at 2 ns, four instances of 152 fingers stopped in 4 and 5 of 10, and two instances of 304 fingers stopped in none of 40 runs (20 and 2 ns, with the board and with 0.1 ohm alone). Without the 1 uF decoupling capacitor, eight instances stopped in none of 20 runs.

What was changed
----------------

The bridge is now two instances per switch, which removed the stop of the bridge alone and cut 24 PSP instances from every iteration of the loop. The whole loop still stops at 5, 10 and 20 ns with it, so the 2 ns step stays. Each whole-loop testbench now starts near its working point (filter capacitors, inductor currents and the loop filter's nodes), which shortens the records.

Why a single failure is fatal
-----------------------------

The kit's MOS model is PSP 103 compiled to OSDI, and its Verilog-A source (libs.tech/verilog-a/psp103 in the PDK) uses no ``$limit``, so ngspice applies no junction or gate voltage limiting to it. An earlier reading here said that an overshoot of tens of volts overflows the junction exponentials into NaN. That is wrong. Run by hand at typical with one terminal forced at a time and the others at their rails, one bridge PMOS instance (6080 um, 304 fingers) stays finite with its drain, gate, source or bulk anywhere from -1 kV to +1 kV, and one bridge NMOS instance (3200 um, 160 fingers) from -10 kV to +10 kV, because the kit's JUNCAP2 linearises the diodes above IMAX. Only the PMOS with its drain or source at +10 kV gives no solution. So a fatal iterate would have to be kilovolts off, which points at a near-singular Newton step rather than a modest overshoot. The OSDI load in ngspice evaluates every device at the previous iterate (``prev_solve`` is ``CKTrhsOld``) and does nothing in the predictor mode that the built-in models use after a rejected step, so the NaN of the failed attempt is the starting point of every retry. This reading of the ngspice OSDI source and the kit's Verilog-A fits every observation above. A later trace of the psrr run at ff_cold with an instrumented build of the same ngspice-45 confirmed it and found where the first failure starts: in the comparator's latch (Comparator latch regeneration).

A soft supply makes an overshoot likely, because the supply node moves every PMOS source at once, and the runs are sensitive to anything that changes the step sequence: the record length, the stimulus, the comparator's sizes or a netlist order. Each run is repeatable on one machine, so a deck that runs through once runs through again.

Smaller reproductions
---------------------

Run by hand at typical with the cells of the CI netlist, at a 20 ns maximum step:

- The comparator alone on an ideal supply, under a triangle of 0.8, 1.3, 1.7 and 2.1 us period (40 us): no stop in 4 runs. The comparator with both gate drivers and their loads, 0.8 and 1.3 us periods: stops in 2 of 2 runs behind the board and in 1 of 2 on an ideal supply, and in none of the four at a 2 ns step.

The cases below are each 24 runs of 30 us on an ideal 3.3 V supply with no board, the input period stepped from 0.60 to 2.27 us:

- One gate driver with its 28 pF and 18 pF loads, driven by an ideal 1 ns edge: 6 of 24 runs stop. With the dead-time feedback cut (the command NORs' sense inputs tied low): 1 of 24. With the two sense capacitors removed: 4 of 24.
- Only the last PMOS-gate stage (600 um, 30 fingers over 300 um, 15 fingers) driving 28 pF from the ideal edge: 8 of 24. The same stage with one finger on both devices: 0 of 24; with one finger on either device alone: 0 of 24; as three instances of 10 and 5 fingers: 0 of 24; with 16 NMOS fingers: 5 of 24; the PMOS or the NMOS alone against a 100 ohm resistor: 0 of 24; at a 2 ns maximum step: 0 of 24.
- On that stage, eight of nine option sets leave the stop: method=trap (4 of 24), method=trap with xmu = 0.4, bypass = 0, itl4 = 50, maxord = 3 (8 of 24 each), trtol = 1 (11), vntol = 1e-5 with abstol = 1e-11 (6) and maxord = 1 (6). reltol = 1e-3 gave 0 of 24 here, although it stopped the whole loop's ripple records.

Every stop time that was checked (the whole driver, the driver without feedback and five runs of the last stage) falls on an input edge, a breakpoint of the source, and in the whole loop the tone run at typical stops at 20.58 us while the comparator regenerates (its latch node db rising from 0.13 V to 0.62 V with the bridge static), that is, where a driver input edge begins. The node that ngspice names is the first unknown in its order ("supply" with the board, "ibias" or "vdd#branch" without it), so the name carries no information about the cause, and the board's supply network is not the cause: one inverter on an ideal supply stops.

The stop rate changes in steps with the finger count and the instance split of one stage, which looks like chaos in the step sequence more than a structural fault that a size change would remove. No circuit change was made from these cases.

Where the time goes
-------------------

Run by hand on the netlist that CI runs (tone deck at tt, extracted int1, 2 ns maximum step, reltol 1e-4), on one core with two other runs on the machine, 10 us of loop took 46.7 CPU-s, 4.7 CPU-s per us: 8546 accepted and 1445 rejected time points, 28487 Newton iterations, 3190 equations. ngspice's own counters give 73% to loading the matrix, 16% to factoring it and 5% to solving it. A profile of 4 us of the same run (perf, 999 Hz) gives 41% in the PSP 103 model's evaluation and most of the 13% in the maths library (its pow, log and exp), 4% in the R3 resistor model, and 39% in ngspice itself (factoring, solving, capacitors and the OSDI glue). The loop holds 258 PSP instances per iteration (gate drivers 76, extracted int1 94, OTAs of int2 and int3 30, comparator 23, bias 19, bridge 8, clamps 8) and 179 R3 instances.

Of the accepted steps, 4819 sat at the 2 ns ceiling and 3669 were shorter than 1 ns (1012 under 10 ps), spent on the edges. With reltol 1e-3 the same 10 us took 32.2 CPU-s (1.45 times faster): 6338 steps, of which 4901 at the ceiling and 1436 shorter. So about three quarters of the steps at reltol 1e-3 are set by the 2 ns ceiling, and the plan's 1.5 CPU-s per us would need both the looser tolerance and a ceiling near 10 ns, which the stop rules out. With cshunt = 1 fF or 10 fF on every node and a 20 ns ceiling the tone deck still stopped, at 0.83 and 2.15 us (2.14 us without it).

At the 2 ns ceiling, itl4 = 40 in place of the default 10 left the stops of the CI decks where they were: tone at tt at 20.58 us, tone at ff_cold at 19.78 us and psrr at ff_cold at 11.78 us, the same times as with 10. So the failing attempt does not run out of iterations; it reaches a point from which no retry recovers.

How a netlist change moves the stops
-----------------------------------

Widening int1's R_in and R_fb units from 1 to 2 um (Ripple rejection under mismatch) changed nothing else, yet it moved every stop of the CI decks, run by hand at the same settings: the tone run at tt now stops at 78.08 us (20.58 before), at ff_cold at 14.73 us (19.78), the psrr run at tt at 105.22 us (49.40) and at ff_cold at 4.30 us (11.78), mismatch sample 5 at 26.52 us (1.50), and the quiet run at tt, which ran through before, at 25.22 us. The loop deck at ff_cold (with its earlier injection tones, 60 to 220 kHz), whose transient fallback after the failed operating point also stopped before, now starts from that fallback, as the loop deck does at every corner, and stops at 13.93 us; with the tones at 100 to 340 kHz it stops at 23.95 us (CI run on commit f8a4d90). Which runs stop is therefore a property of the exact netlist and step sequence, not of a corner or a block, and each change of the netlist has to be followed by the runs themselves.

How the stops were removed
--------------------------

The first failed attempt of a stop begins in the comparator's latch, which regenerated inside one time step with 3 fF on its nodes, and the iterate then runs off through the drivers. The reading above, that the stops follow the step sequence like chaos, described the symptom and not this cause. Each latch and mirror node of the comparator now carries 20 fF of cmim (Comparator latch regeneration), and with it every whole-loop run of CI reaches its end at the 2 ns ceiling, at every corner (README).

Larger ceilings were tried again on the netlist with the regeneration capacitors and the bridge's Schottky clamps (commit 19b2804, int1 extracted, run by hand): the psrr run at ff_cold stopped at 1.82 µs and the tone run at tt at 4.74 µs with a 5 ns ceiling. In the psrr run the bridge was static and the comparator latched when the step failed, and ngspice named the main diode of a Schottky clamp array (xdah1, at 10 mV of reverse bias) as the device that did not converge. Before the clamps, with the regeneration capacitors and C1 at 15 pF, the same psrr run had stopped at 34.3 µs with a 5 ns ceiling, at 10.2 µs with 10 ns and at 17.7 µs with reltol 1e-3 at 2 ns (hand runs on commit 1d76b76 with the changes applied). The cause of these stops was not traced to a node here, so the 2 ns ceiling and reltol 1e-4 stay, and the whole-loop cost stays on ``signoff/pending`` (``loop_cost``).

Since commit ca82eea the whole-loop testbenches integrate by the trapezoidal rule and factor with KLU, still at the 2 ns ceiling and reltol 1e-4, which takes about 0.6 times the CPU with the same figures. Ceilings of 3 and 4 ns and looser tolerances were tried again with it, and the 4 ns ceiling and the looser tolerances stopped records (Whole-loop cost).
