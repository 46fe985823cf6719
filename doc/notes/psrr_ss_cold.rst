Ripple rejection at ss_cold
===========================

The psrr run at ss_cold (3.0 V, −20 °C, wcs passives) gives 42.39 dB in the CI run on commit f8a4d90 (extracted int1, window 50 to 150 us), against 55 dB; ss_hot gives 56.62 dB in the same run. The earlier figure at ss_cold, 58.07 dB in the CI run on commit cf3d497, came from the window that started at 25 us and is not a design figure: on the new record the same early window reads 58.77 dB, because the settling and the ripple response happened to cancel in it (Settling of the shortened ripple records).

What was seen
-------------

- The 10 kHz component at the load is 760 uV. The quiet run at ss_cold (the same deck with the ripple off, run by hand on the same netlist) gives 9.1 uV, so this is the loop's answer to the ripple and not settling.
- int1's own rejection of the battery ripple (ota_supply bench, AVDD and the bridge common mode) is 76 dB at ss_cold, run by hand with two samples, so the ripple does not enter there.
- Near the crossover the loop at ss_cold looks like ss_hot: 48.36 and 49.85 degrees, |T| = 1.86 and 1.56 at 100 kHz (CI run on commit f8a4d90).
- The psrr deck at ss_cold run again by hand with the loop filter's outputs saved: over 50 to 150 us int1's outputs swing from 0.44 to 2.35 V single-ended (−1.51 to +2.07 V differential) on the 3.0 V supply, while int2's stay between 0.67 and 1.61 V and int3's between 0.96 and 1.35 V. The 10 kHz components are 2.6 mV at int1's output, 6.1 mV at int2's and 11.4 mV at int3's.

- The same deck at ss_hot, run by hand the same way: int1's outputs swing from 0.43 to 2.25 V single-ended, and the 10 kHz components are 2.7, 6.1 and 11.4 mV at the three integrators' outputs, within 3% of ss_cold, while the bridge's differential 10 kHz component is 0.15 mV against 0.82 mV at ss_cold.

Reading, not yet confirmed
--------------------------

The ripple at the load needs a loop gain of only about 31 dB at 10 kHz, against about 45 dB at ss_hot from the same arithmetic and the plan's 48 dB. If int1 integrated the bridge's 0.82 mV at 10 kHz through R_fb and its 5 pF, its output would carry about 19 mV at 10 kHz; it carries 2.6 mV, as at ss_hot. So int1 does not integrate the bridge's error at ss_cold. Int1's outputs come within 0.44 V of AGND at 65% duty at both corners; the reading is that the OTA's NMOS output devices, with their cold threshold, leave saturation there for part of each carrier period at ss_cold only, so int1 stops integrating in those parts and the loop gain at low frequency falls. The OTA's gain at that output voltage was not measured at either corner, so this is the reading to test first.

Fix, not yet made
-----------------

If the reading holds: a smaller carrier swing at int1 (a larger integrating capacitor with the zeros kept, which the plan's 5 pF fixes from the reference design), or an OTA output stage with more headroom at ss_cold. psrr_10k stays on ``signoff/pending`` with this figure.
