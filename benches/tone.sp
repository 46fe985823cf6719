Tone at 5 kHz and 150 mW
.param ripple=0 ripple_hz=10k load_dc=0
.include benches/supplies.inc
.include benches/board.inc
.include benches/start.inc
.include build/stimulus/tone.inc
.include cells/celda_int2.spice
.include cells/celda_int3.spice
.include cells/celda_core.spice

* amplifier
Xcore supply 0 supply 0 vio inp inn outa outb en en t0 t1 t2 t3 t4 celda_core

.save v(outa) v(outb) v(loadp) v(loadn) v(inp) v(inn) v(supply) i(Vbattery)
.save v(xcore.gpa) v(xcore.gna) v(xcore.gpb) v(xcore.gnb)
.save v(xcore.y2p) v(xcore.y2n) v(xcore.xint2.vgp) v(xcore.xint2.vgn)
.save v(xcore.y3p) v(xcore.y3n) v(xcore.xint3.vgp) v(xcore.xint3.vgn)
.control
set wr_singlescale
set wr_vecnames
tran 2n 125u 0 2n
wrdata tone.txt v(outa) v(outb) v(loadp) v(loadn) v(inp) v(inn) v(supply) i(Vbattery)
+ v(xcore.gpa) v(xcore.gna) v(xcore.gpb) v(xcore.gnb)
+ v(xcore.y2p) v(xcore.y2n) v(xcore.xint2.vgp) v(xcore.xint2.vgn)
+ v(xcore.y3p) v(xcore.y3n) v(xcore.xint3.vgp) v(xcore.xint3.vgn)
.endc
.end
