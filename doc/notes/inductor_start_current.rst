Inductor start current
======================

The whole-loop testbenches start from an operating point with the filter capacitors, the bridge outputs and the loop filter held at their working points by ``.ic``. The design review and the note on the whole-loop time step said that the inductors start at the receiver's DC current as well. They did not.

Cause
-----

The board held each bridge output at the same voltage as its load node (OUTA and LOADP both at PVDD/2 + load_dc/2). An inductor is a short in the operating point, so with both of its ends held at one voltage it carried no current, and at 65% duty the ripple and quiet decks started with 63 mA missing in both inductors. The differential filter then rang from its start: on the psrr record at tt of the CI run on commit 1e11635 (int1 extracted, every other block from its schematic) the differential load voltage, averaged over each 2.5 µs carrier period, read 0.642 V over the first period, 0.343 V over the second, 1.031 V at 20 µs and came within 0.1 mV of its final 1.005 V only after about 35 µs. The tone, loop, idle and mismatch decks start at zero load current and were not affected.

Fix
---

The board now holds each bridge output above its load node by the receiver's DC current times the 0.566 ohm in series with the inductor, so the operating point puts load_dc/16 through each inductor. The psrr deck at tt, run by hand for 60 µs on the same netlists (int1 extracted, Gear, 2 ns maximum step), then starts at 0.964 V over the first carrier period, reads 1.0043 V at 20 µs and stays within 35 µV of its final value from 25 µs on. The remaining start transient is the loop filter's own settling, since its integrators start with no differential state.

In the CI run on commit ca82eea, with the fix, ripple rejection read 62.29 dB at tt, 57.63 at ss_hot, 58.22 at ss_cold and 66.64 at ff_cold (61.34, 57.12, 57.60 and 65.26 on commit 1e11635), and the quiet run's 10 kHz load component, the floor of the measurement, fell from 8.42 µV to 0.63 µV, so most of the old floor was the start transient leaking into the window. The same run changed the integration method of the whole loop (Whole-loop cost), whose own share of the ripple figures was 0.12 dB or less in the hand runs.
