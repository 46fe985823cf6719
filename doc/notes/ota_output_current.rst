OTA current above target
========================

The output stage of celda_ota sources eight bias units per side (XM7 and XM8 at 160 µm, 80 µA at tt), twice the first cut's, so that int1's output can source its current at a stream edge with 1.5 times margin at ss_cold (Slewing first integrator). The OTA now draws 223 to 227 µA at tt, ss_hot and ff_cold and 172 µA at ss_cold, against the 150 µA target of the architecture (ota testbench, int1 extracted and biased from the bias generator, ``signoff sim signoff/celda.toml ota``, commit ee746e5). Gain and bandwidth still meet their targets (77.1 dB and 46.9 MHz at tt).

The architecture lets int1's OTA exceed the target. The same OTA serves int2 and int3, and there the stronger stage is kept on purpose: when int1 clips, int2's output must source its clamp current and int3's input current, about 40 µA at tt and 35 µA at ss_cold, which the first cut's 40 µA stage could not hold at ss_cold. So the loop filter draws about 0.25 mA more than the first cut, which the idle current row absorbs (README). The stretch row ``ota_current_target`` of the crossing configuration prints the miss.
