Extra bridge edges at ff_cold
=============================

At ff_cold (3.6 V) the tone run shows 4.33 bridge edges per stream period instead of 2, and the whole-loop runs there take two to three times longer than at the other corners. Above PVDD = 2.75 VIO the bridge out-drives the stream, so int1 drifts back toward the comparator threshold during each state and the comparator fires again before the next stream edge. The comparator's hysteresis is 7.5 mV at ff_cold, far below the 0.2 V that the drift over the longest state needs. The same effect leaves the loop bench without a unity-gain crossing below 310 kHz at ff_cold.

This is not fixed yet. The fix is either more hysteresis referred to int3's output or a limit of one output pulse per stream period, with its cost in loop margin checked on the loop bench.
