Trim sweep convergence
======================

The trim sweep with the thermometer DAC stepped through codes where many decoder nodes flip together (code 23 to 24, for example). Gmin and source stepping failed at those points, and a separate operating point at each code took about 10 s. The trim deck then set ``rshunt=1e13`` as a workaround.

The resistor-string DAC has no decoder nodes, and the workaround has been removed from the trim deck. The 32-code sweep now converges without it at tt, ss_hot, ss_cold and ff_cold, and each corner takes 6 to 10 s. At ff_cold the first operating point reports a singular matrix at an injection resistor node and recovers by dynamic gmin stepping. The figures agree with those of the runs that had ``rshunt`` set to within 0.002 mV.
