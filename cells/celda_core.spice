* CELDA amplifier core
.subckt celda_core pvdd pgnd avdd agnd vio inp inn outa outb bias_en drive_en t0 t1 t2 t3 t4
* bias, spare output tied off
Xbias avdd agnd bias_en ib_int1 ib_int2 ib_int3 ib_comparator agnd celda_bias

* stream watchdog
* It passes the sequencer's drive enable to both drivers while both stream lines have edges,
* and holds the three integrators whenever the drivers are not enabled.
Xwatchdog inp inn drive_en enable hold holdb vio avdd agnd celda_watchdog

* loop filter
* Each integrator brings its OTA output and its capacitor's plate out apart, so benches can open the OTA loop.
Xint1 inp inn outa outb y1p y1n y1p y1n vio avdd agnd ib_int1 t0 t1 t2 t3 t4 hold holdb celda_int1
Xint2 y1p y1n y2p y2n y2p y2n vio avdd agnd ib_int2 hold holdb celda_int2
Xint3 y2p y2n y3p y3n y3p y3n vio avdd agnd ib_int3 hold holdb celda_int3

* comparator, inputs crossed
* Three inverting integrators leave the loop inverted, so y3n drives the positive input.
Xcomparator y3n y3p drive_a drive_b avdd agnd ib_comparator celda_comparator

* gate drivers and bridge
Xdriver_a drive_a enable gpa gna pvdd pgnd celda_gate_driver
Xdriver_b drive_b enable gpb gnb pvdd pgnd celda_gate_driver
Xbridge gpa gna gpb gnb outa outb pvdd pgnd celda_hbridge

* wire loads
XCy1p y1p agnd cparasitic c=20f
XCy1n y1n agnd cparasitic c=20f
XCy2p y2p agnd cparasitic c=20f
XCy2n y2n agnd cparasitic c=20f
XCy3p y3p agnd cparasitic c=20f
XCy3n y3n agnd cparasitic c=20f
XCda drive_a agnd cparasitic c=10f
XCdb drive_b agnd cparasitic c=10f
XCoa outa pgnd cparasitic c=200f
XCob outb pgnd cparasitic c=200f
.ends
