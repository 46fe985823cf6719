Ripple rejection at ss_cold
===========================

The psrr run at ss_cold (3.0 V, −20 °C, wcs passives) gives 42.39 dB in the CI run on commit f8a4d90 (extracted int1, window 50 to 150 us), against 55 dB; ss_hot gives 56.62 dB in the same run. The earlier figure at ss_cold, 58.07 dB in the CI run on commit cf3d497, came from the window that started at 25 us and is not a design figure: on the new record the same early window reads 58.77 dB, because the settling and the ripple response happened to cancel in it (Settling of the shortened ripple records).

What was seen
-------------

- The miss is older than the 2 um resistor units: the same ss_cold deck with the earlier int1 extraction (1 um units), run by hand, gives 42.69 dB over 50 to 150 us, and 58.07 dB over 25 to 125 us, the figure of the CI run on commit cf3d497.
- The 10 kHz component at the load is 760 uV. The quiet run at ss_cold (the same deck with the ripple off, run by hand on the same netlist) gives 9.1 uV, so this is the loop's answer to the ripple and not settling.
- int1's own rejection of the battery ripple (ota_supply bench, AVDD and the bridge common mode) is 76 dB at ss_cold, run by hand with two samples, so the ripple does not enter there.
- Near the crossover the loop at ss_cold looks like ss_hot: 48.36 and 49.85 degrees, |T| = 1.86 and 1.56 at 100 kHz (CI run on commit f8a4d90).
- The psrr deck at ss_cold run again by hand with the loop filter's outputs saved: over 50 to 150 us int1's outputs swing from 0.44 to 2.35 V single-ended (−1.51 to +2.07 V differential) on the 3.0 V supply, while int2's stay between 0.67 and 1.61 V and int3's between 0.96 and 1.35 V. The 10 kHz components are 2.6 mV at int1's output, 6.1 mV at int2's and 11.4 mV at int3's.

- The same deck at ss_hot, run by hand the same way: int1's outputs swing from 0.43 to 2.25 V single-ended, and the 10 kHz components are 2.7, 6.1 and 11.4 mV at the three integrators' outputs, within 3% of ss_cold, while the bridge's differential 10 kHz component is 0.15 mV against 0.82 mV at ss_cold.

A reading that a run did not support
------------------------------------

The ripple at the load needs a loop gain of only about 31 dB at 10 kHz, against about 45 dB at ss_hot from the same arithmetic and the plan's 48 dB. If int1 integrated the bridge's 0.82 mV at 10 kHz through R_fb and its 5 pF, its output would carry about 19 mV at 10 kHz; it carries 2.6 mV, as at ss_hot.

The first reading was that int1's OTA leaves saturation at the bottom of its swing at ss_cold, with the NMOS output devices' cold threshold. A scratch deck, not kept in the repository, swept the OTA alone on its schematic (celda_ota with the bias, int2's 116 k input resistors to VIO as load) through its differential output range at tt, ss_hot and ss_cold, run by hand. Its DC differential gain with one output at 0.44 V is 4290 at ss_cold, 3670 at ss_hot and 4120 at tt; with one output at 2.25 V and the other at 0.15 V it is 1743, 806 and 1185. So the OTA has no less gain at ss_cold than at ss_hot over the swing that int1 shows, and this reading does not hold as it stands. The OTA's dynamic behaviour over the carrier triangle (slewing at the swing's ends) and the path after int3 (comparator, drivers, bridge, and the bridge's 10 kHz content that int1 does not answer) were not examined. The cause is not found.

Cause and fix
-------------

The cause was found later by saving int1's virtual grounds, which this note had not looked at: with 5 pF, int1's OTA slewed at every stream edge, and the slewing, modulated by the ripple, sat at the loop's input (Slewing first integrator). The OTA's static gain, which the sweep above examined, was not the issue. The loop filter is now scaled for dynamic range (C1 = 15 pF, int2's input at 38.67 kΩ, int1's OTA sourcing eight bias units), and the psrr run at ss_cold gives 57.44 dB on the schematic and the figure in the README's results table on the extracted int1.
