* Stream at fixed duty with battery ripple
* The receiver carries G VIO (2 duty - 1) through the filter's divider, with G = 3, up to the
* 97% of the supply that the bridge can give. Beyond the tracking range the loop clips there,
* and a start from the unclipped value held OUTA above PVDD (Whole-loop start at high duty note).
.param load_dc={max(-0.97*vdd, min(0.97*vdd, 3*vio*(2*duty-1)))*16/(16+2*0.566)}
.csparam tstop={tstop}
.include benches/supplies.inc
.include benches/board.inc
.include benches/start.inc
.include cells/celda_int2.spice
.include cells/celda_int3.spice
.include cells/celda_core.spice

* amplifier
Xcore supply 0 supply 0 vio inp inn outa outb en en t0 t1 t2 t3 t4 celda_core

* stream at the deck's duty
Vstream_p stream_p 0 pulse(0 {vio} 0 0.5n 0.5n {duty*2.5u-0.5n} 2.5u)
Vstream_n stream_n 0 pulse({vio} 0 0 0.5n 0.5n {duty*2.5u-0.5n} 2.5u)

.save v(outa) v(outb) v(loadp) v(loadn) v(supply) v(inp) v(inn) v(xcore.enable)
.save v(xcore.y1p) v(xcore.y1n) v(xcore.xint1.vgp) v(xcore.xint1.vgn)
.save v(xcore.y2p) v(xcore.y2n) v(xcore.xint2.vgp) v(xcore.xint2.vgn)
.save v(xcore.y3p) v(xcore.y3n) v(xcore.xint3.vgp) v(xcore.xint3.vgn)
.control
set wr_singlescale
set wr_vecnames
tran 2n $&tstop 0 2n
wrdata ripple.txt v(outa) v(outb) v(loadp) v(loadn) v(supply) v(inp) v(inn) v(xcore.enable)
+ v(xcore.y1p) v(xcore.y1n) v(xcore.xint1.vgp) v(xcore.xint1.vgn)
+ v(xcore.y2p) v(xcore.y2n) v(xcore.xint2.vgp) v(xcore.xint2.vgn)
+ v(xcore.y3p) v(xcore.y3n) v(xcore.xint3.vgp) v(xcore.xint3.vgn)
.endc
