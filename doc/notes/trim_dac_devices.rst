Trim DAC device count
=====================

The first trim DAC used 31 thermometer units, each with its own decoder gate, inverters and two 1 MOhm resistors. It held 382 MOS and 266 rppd, about 70% of the amplifier's devices. Because ngspice evaluates every device at every timestep, each whole-loop transient ran about three times slower than the rest of the amplifier alone would.

The DAC is now a resistor string. Thirty-one equal rppd units (194 Ohm) run from AGND to tap 31, and an 18 kOhm resistor from VIO holds tap 31 at 0.305 V. At those voltages the 1.2 V code bits turn the NMOS switches fully on. A five-level binary mux selects tap k for the injection into vgn, with t0 at the leaves. The reference for vgp is the midpoint of the unit between taps 15 and 16, which is built from two equal halves. It passes through five always-on switches of the same size, so the switch drops of the two paths cancel. Both paths inject through 4 x 215 kOhm into int1's virtual grounds. Every code step is one string unit, so the DAC is monotonic by construction, and every step, including code 15 to 16, carries the mismatch of one unit only.

The virtual grounds sit at 0.84 to 0.92 V, so 0.6 to 1 uA flows from them into the selected tap. The string draws about 50 uA from VIO so that this loading keeps the steps within 1.1% of each other at every corner. The 100 um switches keep the path below 1.4 kOhm at ss_cold, which is 0.16% of the injection resistance.

The netlist is written by scripts/trim_dac_netlist.tcl. Run it from the project root after you change a size.

Device counts
-------------

========================= ====== ======
Design                    MOS    rppd
========================= ====== ======
Thermometer units         382    266
Resistor string and mux   77     41
========================= ====== ======

Trim bench results
------------------

These figures are from the trim bench on the schematic (``signoff sim signoff/celda.toml trim --corner C --samples 0``, and ``--samples 30`` at tt).

=============== ============ ============ ============ ============ ==============
Corner          span_neg_mv  span_pos_mv  step_min_mv  step_max_mv  offset_post_mv
=============== ============ ============ ============ ============ ==============
tt              -24.480      24.342       1.5659       1.5826       0.789
ss_hot          -24.422      24.302       1.5646       1.5787       0.786
ss_cold         -24.454      24.357       1.5693       1.5806       0.788
ff_cold         -24.543      24.390       1.5680       1.5868       0.793
tt, 30 samples  -24.519 to   24.306 to    1.5628 to    1.5806 to    -0.710 to
                -24.445      24.382       1.5689       1.5860       0.696
=============== ============ ============ ============ ============ ==============

Over the 30 samples the pre-trim offset ranged from -10.46 to 11.17 mV (sigma 5.49 mV).
