Settling of the shortened ripple records
========================================

With the records cut to 125 us and the windows starting at 25 us, the quiet run at tt (65% duty, no ripple) showed 878 uV at 10 kHz at the load, against 20 uV for the floor of the PSRR measurement, and the psrr run at ss_hot gave 43.96 dB (CI run on commit cf3d497, extracted int1). The first cut, with 50 us of settling and a 100 us window, had shown 7 uV.

Cause
-----

The load voltage still settles after the start from the held operating point. Averaged over 2.5 us (one carrier period), the differential load voltage of the quiet run at tt (run by hand on the same netlist) reads 1016.3 mV at 25 us, falls to 1004.3 mV at 37.5 us and comes back to 1005.1 mV by 50 us, where it stays within 0.1 mV to the end; the psrr run at ss_hot does the same. A window that starts at 25 us holds these 12 mV of settling, and one ripple period of projection turns them into hundreds of microvolts at 10 kHz.

A fit with a linear or quadratic drift term beside the 10 kHz tone and the DC term was tried on the same records and made it worse: over one ripple period a sine and a low-order polynomial are close to collinear, so the fit amplified the carrier residue (1372 uV with a linear term and 4876 uV with a quadratic one on the quiet record, 25 to 125 us). It was not kept.

Fix
---

The ripple records are 150 us long and the window is the ripple period from 50 to 150 us (``benches/ripple.inc``, ``scripts/ripple_post.tcl``). Run by hand on the CI netlist: the quiet run at tt now gives 7.2 uV. The long psrr record at ss_hot from ``make compare`` (225 us) gives 56.70 dB over 50 to 150 us, 56.97, 56.94 and 56.87 dB over the windows that start at 75, 100 and 125 us, and 43.96 dB over 25 to 125 us. The extra 25 us cost about 125 us of loop per CI run.
