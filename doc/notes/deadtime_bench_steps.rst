Deadtime bench time steps
=========================

The deadtime bench stopped with "timestep too small" at tt on an input edge
(at the drivers' NAND output) and on the supply node. Two changes fixed it.
The 1 uF board bypass with its 20 mOhm ESR was replaced by a 2 nF die bypass
behind the 0.1 Ohm battery resistance, and the drive edges were slowed from
1 ns to 2 ns. The driver input now also carries its wire load.
