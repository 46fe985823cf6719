* Board, loop filter and watchdog at their working point

* hold the battery, filter and bridge outputs at their working points for the operating point
* The filter's common mode rings at 40 kHz with a Q near 10 and the receiver does not damp it.
* Each bridge output is held above its load node by the receiver's current times 0.566 ohm, so
* the inductors start with the receiver's DC current; held at the load voltage they started
* at zero and the differential filter rang for 40 us (Inductor start current note).
.ic v(supply)={vdd} v(decouple)=0 v(loadp)={vdd/2+load_dc/2} v(loadn)={vdd/2-load_dc/2}
+ v(outa)={vdd/2+load_dc/2+load_dc/16*0.566} v(outb)={vdd/2-load_dc/2-load_dc/16*0.566}

* hold the integrators' outputs and virtual grounds for the operating point
* Int3's outputs are held 0.2 V apart, so the comparator's latch starts decided and the
* operating point does not sit on its balance point. Int1 is drawn and its inner nets are
* unnamed in the extraction, so its OTA settles them itself.
* The sign of int3's split follows the receiver's DC, so leg A starts high when the board
* holds OUTA above OUTB. Held the other way, the bridge started across the rail against the
* inductors' current, and runs at high duty stopped at their first time point (Whole-loop
* start at high duty note).
.param start_side={load_dc > 0 ? -1 : 1}
.ic v(xcore.y1p)={vio} v(xcore.y1n)={vio} v(xcore.y2p)={vio} v(xcore.y2n)={vio}
+ v(xcore.y3p)={vio+0.1*start_side} v(xcore.y3n)={vio-0.1*start_side}
+ v(xcore.xint2.zp)={vio} v(xcore.xint2.zn)={vio} v(xcore.xint3.zp)={vio} v(xcore.xint3.zn)={vio}
+ v(xcore.xint2.vgp)={vio} v(xcore.xint2.vgn)={vio} v(xcore.xint3.vgp)={vio} v(xcore.xint3.vgn)={vio}

* start the watchdog's timers empty
* An operating point has seen no stream edge, so it would start every timer charged and the
* bridge muted against the working point's inductor currents.
.ic v(xcore.xwatchdog.timer_inp_high)=0 v(xcore.xwatchdog.timer_inp_low)=0
+ v(xcore.xwatchdog.timer_inn_high)=0 v(xcore.xwatchdog.timer_inn_low)=0
