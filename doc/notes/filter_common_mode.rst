Filter common-mode ringing after power-up
=========================================

The first idle run read 3.6 mA from the battery, of which 3.2 mA flowed into PVDD, while the drivers and bridge alone drew 0.2 mA at 50% duty in the dead-time testbench. The runs started with every node at zero, so the filter capacitors had to charge to half the supply. The receiver loads only the differential mode, and the common mode of the filter rings at 40 kHz with a Q of 20 and a decay time of about 160 us, which lasts through the whole measurement window and pumps current through the bridge.

Every whole-loop testbench now starts the battery at its voltage and both filter capacitors at half of it (``.ic`` in ``benches/board.inc``).
