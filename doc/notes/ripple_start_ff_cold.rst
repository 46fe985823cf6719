Ripple run start at ff_cold
===========================

The psrr testbench stops at its first time point at ff_cold (ff, 3.6 V, −20 °C, bcs) with "timestep too small" at node ``supply``. It stops with VIO at 1.2 V and at 1.14 V. The crossing run 20261222-0336 met it in the low-VIO case on commit 5f753b3, and the psrr_10k and psrr_edges rows at ff_cold cannot run there either.

Short 300 ns runs of the deck that signoff wrote in that run showed that the deck starts at tt, with typical transistors at 3.6 V, with fast transistors at 3.3 V and with fast transistors at 27 °C. Only the full ff_cold case stops. The tone testbench starts at ff_cold. Its stream has its first edge at 0.6 µs, while the ripple testbench's stream pulses rise at t = 0, on top of the ``uic`` start.

With both stream pulses delayed by 100 ns, the same deck started at ff_cold with VIO at 1.2 V and at 1.14 V. A print step of 0.1 ns, which shortens the first step while the maximum step stays at 2 ns, also let it start.

The whole-loop testbenches no longer start with ``uic``. They start from an operating point with the working point held (Whole-loop operating point), so the first time point no longer meets the stream edge from all nodes at zero, and the stream delay was not applied. The low-VIO case has not been run again since that change.
