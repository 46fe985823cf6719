Ripple rejection under mismatch
===============================

``make psrr-mismatch`` runs the psrr bench at ss_hot (3.0 V, 85 °C, wcs passives) on the CI netlist (extracted int1) without mismatch and under five fixed-seed mismatch samples, outside CI. Run on 2026-12-22 on the working tree of that day (ripple window 50 to 150 us): 56.70 dB without mismatch, and 54.07 to 57.68 dB over the five samples (sigma 1.48 dB), two of them below the 55 dB of psrr_10k. Every sample kept 2.000 bridge edges per stream period.

Cause
-----

The ripple that mismatch lets through enters at int1, where the loop does not suppress it. The bridge outputs carry half the battery ripple in common mode, and R_fb takes it to int1's virtual grounds; a mismatch ε between the two R_fb strings turns it into a differential current, which the loop treats as stream. Referred to the stream, that is ε/6 per volt of battery ripple (half the ripple, times R_in/R_fb), and at the load 0.934 · 3 · ε/6, so ε = 0.3% alone gives about 57 dB.

A scratch copy of the ota_supply bench that also ripples the bridge common mode (its 1 F bridge capacitors returned to an AC source at half the battery ripple) ran at ss_hot under 30 fixed-seed samples: int1's rejection of AVDD ripple, stream gain over ripple gain, stays at 91.7 dB or more, while that of the bridge common mode spreads from 65.1 to 117.7 dB. 65.1 dB referred to the stream is 56 dB at the load, the same size as the loop's own rejection at ss_hot, so the two together reach the 54 dB seen in the whole loop. The common-mode path is the one that mismatch opens; the OTA's supply rejection (own row ota_psrr) is not.

Fix, not yet made
-----------------

Larger R_in and R_fb: the mismatch of an rppd string falls with the square root of its area, so strings twice as wide and twice as long at the same value would halve ε and gain about 6 dB under mismatch. It changes the drawn int1 (four times the resistor area), its extraction, and the ratio of the trim DAC's injection resistors to R_fb, on which the trim step depends, so it needs the layout, LVS and every trim row run again. It stays open on ``signoff/pending`` (psrr_mismatch_ss_hot), together with an own row for int1's rejection of the bridge common mode under mismatch, which the ota_supply bench should carry once the resistors change.
