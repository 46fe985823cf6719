Watchdog testbench stopped on a parameter name
===============================================

The first run of the watchdog testbench (``signoff sim signoff/celda.toml watchdog --corner tt``, 2026-12-24, working tree on commit d7d3685) stopped before its first time point with ``unknown parameter (last)`` on the line of the source that holds INP high.

Cause
-----

The deck named the time of the stuck line's last edge ``last``. The installed ngspice-45 does not take ``last`` as a parameter name: in a three-line deck with ``.param last=1u`` and ``PULSE(0 1 {last} ...)`` it leaves the word in place and stops with the same message, while the same deck with any other name runs. The second run stopped with a fatal error because the rename had missed the definition of the returning edge's time, which used the old name.

Fix
---

The stream's times are now ``stream_start``, ``stream_stop`` and ``stream_return``, and the testbench runs through at every corner. Avoid ``last`` as a parameter name in any deck.
