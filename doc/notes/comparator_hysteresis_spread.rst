Comparator hysteresis spread
============================

The first attempt at a larger hysteresis raised the cross-coupled ratio of celda_comparator and kept its 0.6 um loads. With a ratio of 1.5 and 6.7 kOhm of source degeneration in the input pair, the comparator bench gave 79 mV at ff_cold and 142 mV at ss_hot. Short HV NMOS loads carry a current that depends strongly on drain voltage, and the diode and the cross-coupled device sit at different drain voltages at the trip point, so the effective ratio moved with process and temperature. Degeneration did not help, because the rppd corners (bcs at ff_cold, wcs at ss_hot) widen the spread in the same direction.

The loads, the cross-coupled devices and the output mirror are now 1 um long, the degeneration is gone, the tail carries 40 uA and the cross-coupled devices are 1.9 times the diode. The bench now gives 97 mV at ff_cold and 129 mV at ss_hot. A ratio of 2.5 gave 163 mV at ss_hot and stopped the ff_cold run with "timestep too small" at a regeneration, so keep the ratio near 2 if you retune it.
