Whole-loop start at the working point
=====================================

The whole-loop testbenches now start at their working point instead of from all nodes at zero. Three mistakes were met on the way.

The first ripple run at typical gave 46.7 dB against 61.6 dB on the earlier cut. The differential load voltage started at 0.15 V instead of 1.0 V, overshot to 1.05 V and was still creeping by 3 mV across the window, which leaks into the 10 kHz projection. The deck's ``load_dc`` was set in the ripple include and set again to zero in the board include that follows it, and the later ``.param`` wins. Every deck now sets ``load_dc`` once and the board include reads it.

With the inductors given an initial current and a ``uic`` start, every ripple run stopped with "timestep too small" at the first time point, because the bridge outputs started at 0 V and the current had nowhere to go but a body diode. The inductors now start from the operating point described in the note on the whole-loop operating point.

The options ``rshunt=1e12 noopiter``, which the drawn int1's extraction needs for its operating point, also stopped the ``uic`` start of the whole loop at its first time point. They are set only in the trim, noise and OTA testbenches and not in the project's options.
