Whole loop at 50% duty under mismatch
.param ripple=0 ripple_hz=10k load_dc=0
.include benches/supplies.inc
.include benches/board.inc
.include benches/start.inc
.include cells/celda_int2.spice
.include cells/celda_int3.spice
.include cells/celda_core.spice

* amplifier at trim code 16
Xcore supply 0 supply 0 vio inp inn outa outb en en t0 t1 t2 t3 t4 celda_core

* stream at 50% duty
Vstream_p stream_p 0 pulse(0 {vio} 0 0.5n 0.5n 1.2495u 2.5u)
Vstream_n stream_n 0 pulse({vio} 0 0 0.5n 0.5n 1.2495u 2.5u)


.save v(outa) v(outb) v(inp) v(inn)
.control
set wr_singlescale
set wr_vecnames
tran 2n 40u 0 2n
wrdata mismatch.txt v(outa) v(outb) v(inp) v(inn)
.endc
.end
