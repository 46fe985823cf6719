Settling of the shortened ripple records
========================================

With the records cut to 125 us and the windows starting at 25 us, the quiet run at tt (65% duty, no ripple) shows 878 uV at 10 kHz at the load, against 20 uV for the floor of the PSRR measurement. The first cut, with 50 us of settling and a 100 us window, showed 7 uV. The load voltage still drifts by millivolts over the window after the start from the held operating point, and a drift projects onto the 10 kHz component of a single ripple period. The PSRR of 43.96 dB at ss_hot in the same CI run is therefore not yet a design figure.

This is not fixed yet. The fix is a longer settling time, a start point closer to the loop's own DC state, or a fit that removes a linear drift along with the DC term, chosen by the comparison with long records (``make compare``).
