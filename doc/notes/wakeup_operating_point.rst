Wake-up operating point
=======================

The wake-up testbench starts with EN low, so the bias generator is off, the drivers hold both legs low and the watchdog holds the three integrators. Its first version held only the battery, the empty filter and the watchdog's timers by ``.ic``. On a trial core without the hold switches that start converged. With the hold switches and the redrawn int1 in the core, ngspice failed gmin and source stepping (a singular matrix at a bias-generator node), fell back to a transient operating point and stopped there with "timestep too small", every node at NaN (``signoff sim signoff/celda.toml wakeup --corner tt``, 2026-12-24).

While muted with the bias off, each held integrator's virtual grounds and outputs are tied together by the hold switches and driven by nothing but unbiased OTAs, so the loop filter's nets have no defined level at DC. The failure was not traced further than that.

The testbench now also holds every named node of the loop filter at VIO for the operating point, as the other whole-loop testbenches do, with int3's outputs at the same level because the hold switches short them to its virtual grounds. The operating point then converged through the transient fallback and the wake-up run went on.
