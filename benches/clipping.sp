Recovery from clipping
.param ripple=0 ripple_hz=10k load_dc=0
.include benches/supplies.inc
.include benches/board.inc
.include benches/start.inc
.include build/stimulus/clipping.inc
.include cells/celda_int2.spice
.include cells/celda_int3.spice
.include cells/celda_core.spice

* amplifier
Xcore supply 0 supply 0 vio inp inn outa outb en en t0 t1 t2 t3 t4 celda_core

.save v(outa) v(outb) v(loadp) v(loadn) v(inp) v(inn)
.save v(xcore.y1p) v(xcore.y1n) v(xcore.y2p) v(xcore.y2n) v(xcore.y3p) v(xcore.y3n)
.control
set wr_singlescale
set wr_vecnames
tran 2n 90u 0 2n
wrdata clipping.txt v(outa) v(outb) v(loadp) v(loadn) v(inp) v(inn)
+ v(xcore.y1p) v(xcore.y1n) v(xcore.y2p) v(xcore.y2n) v(xcore.y3p) v(xcore.y3n)
.endc
.end
