OTA margin in the int2 and int3 networks
========================================

Once the ota bench ran, the OTA had 67 deg of differential margin in int1's network but only 32 deg in int2's and 29 deg in int3's at tt.

The OTA's input pair presents about 190 fF per side. In int2 and int3 the virtual ground sees the input resistor in parallel with the 58 k zero resistor, about 39 k and 41 k, so a pole falls near 18 MHz, just below the 19 MHz crossover. In int1 the 5 pF capacitor ties the virtual ground to the output at these frequencies, so no such pole appears there. Shrinking the input pair would have raised its offset, and lowering the bandwidth would have broken the 30 MHz target at ss_hot.

The Miller nulling resistors of celda_ota were lengthened from 11 um to 40 um of rppd (about 3 k to 10 k). This moves the compensation zero into the left half plane near the int2 and int3 crossover, where its lead offsets the virtual-ground pole. The gain-bandwidth product, current and input pair stay the same. The worst differential margin is now 51 deg (int3 at ff_cold). A longer resistor helps int2 and int3 further but pushes int1's crossover above 100 MHz, where its margin falls below 45 deg at ss_cold with 48 um.
