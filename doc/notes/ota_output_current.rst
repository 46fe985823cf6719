OTA current above target
========================

Commit 1a6bd86 doubled the output current sources of celda_ota (XM7 and XM8 at 160 µm, 80 µA per side) so that int1's output can source its edge current at ss_cold. The OTA testbench now gives 225.0 µA at tt and 223.4 µA at ss_hot against the 150 µA target of the architecture (``signoff sim sweeps/crossings.toml ota --corner tt,ss_hot --schematic``). Gain and bandwidth still meet their targets (77.1 dB and 46.9 MHz at tt).

The OTA is used in all three integrators, so the loop filter draws about 0.25 mA more than before (an estimate from the OTA testbench, no idle run was made). Either the target is raised with a reason, or only int1's OTA keeps the stronger stage. This is open.
