Int1 swing after the redraw
===========================

What happened
-------------

The psrr run at ss_hot on commit 3fb8ad5 (int1 with hold switches and R_in and R_fb units of four times the area) reached its end with 57.45 dB and 2.000 edges per stream period, but int1's differential output peaked at 0.8091 V, above the 0.8 V of own row int1_swing. The same run on commit d7d3685 gave 0.7631 V. Under the eight mismatch samples of ``make psrr-mismatch`` the peak was 0.797 to 0.817 V.

Cause
-----

In the record of 3fb8ad5 each bridge edge follows its stream edge 21 ns later than in d7d3685 (337 against 316 ns after a rising stream edge), while int1's slopes are unchanged, so int1 ramps 21 ns longer before the bridge answers and its peak is 46 mV higher. Four runs of the same deck, each with one part of the netlist swapped, isolate the cause:

.. list-table:: int1_swing_v in the psrr run at ss_hot (2026-12-24)
   :header-rows: 1

   * - Netlist
     - int1_swing_v
   * - commit d7d3685
     - 0.7631
   * - commit 3fb8ad5
     - 0.8091
   * - 3fb8ad5 with int2 and int3 without hold switches
     - 0.8091
   * - 3fb8ad5 with int1 of d7d3685
     - 0.7631
   * - 3fb8ad5 with int1's hold switches removed from its extraction
     - 0.8092
   * - 3fb8ad5 with int1's resistor segments at 2 by 88.39 µm (same resistance, the old area)
     - 0.7638

The rppd model gives each segment an area capacitance to its body, so the four-fold area turns the R_fb string into an RC line of about 0.77 pF. Its mean delay, RC/2, grows from about 13 to 53 ns, and the bridge's current reaches the virtual grounds that much later. The hold switches and the new wiring do not move the swing.

Status
------

Not fixed. The area that halves the mismatch spread of ripple rejection is the one that delays the feedback, because at a fixed number of squares the capacitance grows with the area. Possible fixes are a unit between the two areas, checked against both the mismatch spread and int1_swing, or a larger C1 with int2's input resistors scaled to match, as the loop filter was scaled for dynamic range before. Until one is made, int1_swing at ss_hot is missed.
