Wake-up operating point
=======================

The wake-up testbench starts with EN low, so the bias generator is off, the drivers hold both legs low and the watchdog holds the three integrators. Its first version held only the battery, the empty filter and the watchdog's timers by ``.ic``. On a trial core without the hold switches that start converged. With the hold switches and the redrawn int1 in the core, ngspice failed gmin and source stepping (a singular matrix at a bias-generator node), fell back to a transient operating point and stopped there with "timestep too small", every node at NaN (``signoff sim signoff/celda.toml wakeup --corner tt``, 2026-12-24).

While muted with the bias off, each held integrator's virtual grounds and outputs are tied together by the hold switches and driven by nothing but unbiased OTAs, so the loop filter's nets have no defined level at DC. The failure was not traced further than that.

The testbench now also holds every named node of the loop filter at VIO for the operating point, as the other whole-loop testbenches do, with int3's outputs at the same level because the hold switches short them to its virtual grounds. The operating point then converged through the transient fallback and the wake-up run went on.

The hold of the loop filter did not last. After C1 went to 18 pF, the CI run on commit e0d3e94 stopped the wake-up run at tt in its operating point once more, while ss_hot, ss_cold and ff_cold ran. Hand runs of that deck with the bias generator's powered-down nodes held as well, with ``uic``, with the filter left free, and with the sparse solver all stopped at the first time point, ngspice naming a bridge clamp diode. A start at the full rails with the bias off is therefore not a reliable operating point.

The testbench now ramps the battery and VIO from zero in 0.5 µs (``benches/supplies.inc`` for every other whole-loop testbench, ``benches/supplies_ramp.inc`` for this one), with EN still low until 1 µs. At time zero every node is at zero, which is the operating point itself, and the rails then power up a muted amplifier with an empty filter and no inductor current. A hand run of that deck at tt converged at once and ran on.
