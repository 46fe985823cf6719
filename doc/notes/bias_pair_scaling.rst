Bias current doubled after the pair was narrowed
=================================================

The first cut of the bias generator ran each core branch at 5 uA. When the NMOS pair was narrowed to half width to bring the core down to 2.5 uA, the resistor was left at 145 um (about 38 kOhm), and the core settled near 8.7 uA with each output at 35 uA.

The cause is that a beta multiplier sets I = 2 (1 - 1/sqrt(K))^2 / (beta R^2), so a narrower pair raises the current. Halving beta and halving the current needs four times R^2, that is twice the resistance. The rppd of XR1 was lengthened to 300 um (about 78 kOhm), which gives 10.07 uA per output at tt.
