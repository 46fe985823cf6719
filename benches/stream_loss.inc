* Whole loop with a stream that stops and returns
.include cells/celda_int2.spice
.include cells/celda_int3.spice
.include cells/celda_core.spice

* amplifier at trim code 16, enabled as the sequencer holds it in operation
Xcore supply 0 supply 0 vio inp inn outa outb en en t0 t1 t2 t3 t4 celda_core

.save v(outa) v(outb) v(loadp) v(loadn) v(inp) v(inn) v(xcore.enable)
.control
set wr_singlescale
set wr_vecnames
tran 2n 27.5u 0 2n
wrdata stream_loss.txt v(outa) v(outb) v(loadp) v(loadn) v(inp) v(inn) v(xcore.enable)
.endc
