Extra bridge edges at ff_cold
=============================

At ff_cold (3.6 V) the tone run shows 4.33 bridge edges per stream period instead of 2, and the whole-loop runs there take two to three times longer than at the other corners. Above PVDD = 2.75 VIO the bridge out-drives the stream, so int1 drifts back toward the comparator threshold during each state and the comparator fires again before the next stream edge. The comparator's hysteresis is 7.5 mV at ff_cold, far below the 0.2 V that the drift over the longest state needs. The same effect leaves the loop bench without a unity-gain crossing below 310 kHz at ff_cold.

G is now 3.0, which moves the boundary to 3.6 V, and the comparator's cross-coupled load is 1.9 times its diode, which gives 97 mV of hysteresis at ff_cold and up to 129 mV at ss_hot (Comparator hysteresis spread). The ff_cold tone, ripple and loop runs with it have not yet given a figure, because ngspice stops them (Whole-loop time step), so the fix is not yet shown in the loop. The ss_hot and ss_cold tone runs show 2.025 edges per period, one crossing more than 80 in the window, which is not yet traced.
