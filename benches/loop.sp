Class-D loop margin
.param ripple=0 ripple_hz=10k
.include benches/supplies.inc
.include benches/board.inc
.include cells/celda_int2.spice
.include cells/celda_int3.spice

* stream at 50% duty
Vstream_p stream_p 0 pulse(0 {vio} 0 0.5n 0.5n 1.2495u 2.5u)
Vstream_n stream_n 0 pulse({vio} 0 0 0.5n 0.5n 1.2495u 2.5u)

* amplifier as in celda_core, opened between int1 and int2
Xbias supply 0 en ib_int1 ib_int2 ib_int3 ib_comparator 0 celda_bias
Xwatchdog inp inn en enable hold holdb vio supply 0 celda_watchdog
Xint1 inp inn outa outb y1p y1n y1p y1n vio supply 0 ib_int1 t0 t1 t2 t3 t4 hold holdb celda_int1
Xint2 x1p x1n y2p y2n y2p y2n vio supply 0 ib_int2 hold holdb celda_int2
Xint3 y2p y2n y3p y3n y3p y3n vio supply 0 ib_int3 hold holdb celda_int3
Xcomparator y3n y3p drive_a drive_b supply 0 ib_comparator celda_comparator
Xdriver_a drive_a enable gpa gna supply 0 celda_gate_driver
Xdriver_b drive_b enable gpb gnb supply 0 celda_gate_driver
Xbridge gpa gna gpb gnb outa outb supply 0 celda_hbridge
XCy1p y1p 0 cparasitic c=20f
XCy1n y1n 0 cparasitic c=20f
XCy2p y2p 0 cparasitic c=20f
XCy2n y2n 0 cparasitic c=20f
XCy3p y3p 0 cparasitic c=20f
XCy3n y3n 0 cparasitic c=20f
XCda drive_a 0 cparasitic c=10f
XCdb drive_b 0 cparasitic c=10f
XCoa outa 0 cparasitic c=200f
XCob outb 0 cparasitic c=200f

* injection, four tones of 10 mV around the crossover
* The tones are odd multiples of 20 kHz, so the 50 us window holds whole periods, their sums and
* differences miss the set, and no tone meets 400 kHz minus another or three times another.
* The crossover lies near 210 kHz at ss_hot and just above 220 kHz at tt, so the top tone is
* 340 kHz.
* The OTA output drives int2's 48.05 k input, so a series source here sees a low impedance behind it.
Vinject_p1 y1p i1p sin(0 10m 100k)
Vinject_p2 i1p i2p sin(0 10m 140k)
Vinject_p3 i2p i3p sin(0 10m 220k)
Vinject_p4 i3p x1p sin(0 10m 340k)
Vinject_n1 y1n i1n sin(0 -10m 100k)
Vinject_n2 i1n i2n sin(0 -10m 140k)
Vinject_n3 i2n i3n sin(0 -10m 220k)
Vinject_n4 i3n x1n sin(0 -10m 340k)

* hold the filter, bridge outputs and loop filter at their working points for the operating point
.ic v(supply)={vdd} v(decouple)=0 v(loadp)={vdd/2} v(loadn)={vdd/2} v(outa)={vdd/2} v(outb)={vdd/2}
.ic v(y1p)={vio} v(y1n)={vio} v(y2p)={vio} v(y2n)={vio} v(y3p)={vio+0.1} v(y3n)={vio-0.1}
+ v(xint2.zp)={vio} v(xint2.zn)={vio} v(xint3.zp)={vio} v(xint3.zn)={vio}
+ v(xint2.vgp)={vio} v(xint2.vgn)={vio} v(xint3.vgp)={vio} v(xint3.vgn)={vio}

* start the watchdog's timers just retriggered
.ic v(xwatchdog.timer_inp_high)=0 v(xwatchdog.timer_inp_low)=0 v(xwatchdog.timer_inn_high)=0 v(xwatchdog.timer_inn_low)=0


.save v(y1p) v(y1n) v(x1p) v(x1n)
.control
set wr_singlescale
set wr_vecnames
tran 2n 75u 0 2n
wrdata loop.txt v(y1p) v(y1n) v(x1p) v(x1n)
.endc
.end
