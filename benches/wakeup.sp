Whole-loop wake-up
.param ripple=0 ripple_hz=10k duty=0.5 tstop=20u
.csparam tstop={tstop}
.include benches/supplies_ramp.inc
.include benches/board.inc
.include cells/celda_int2.spice
.include cells/celda_int3.spice
.include cells/celda_core.spice
.include cells/celda_seq.spice
.include cells/celda.spice

* host pins: reset released at 0.2 us, enable at 1 us, 12.288 MHz clock
Vhost_reset host_reset 0 pwl(0 0 0.2u 0 0.2005u {vio})
Rhost_reset host_reset rst_n 200
Vhost_enable host_enable 0 pwl(0 0 1u 0 1.0005u {vio})
Rhost_enable host_enable enable_pin 200
Vclock clock_source 0 pulse(0 {vio} 0 0.5n 0.5n 40.19n 81.38n)
Rclock clock_source clk 200

* amplifier with its sequencer
Xcelda supply 0 supply 0 vio inp inn outa outb enable_pin clk rst_n t0 t1 t2 t3 t4 celda

* stream at the deck's duty
Vstream_p stream_p 0 pulse(0 {vio} 0 0.5n 0.5n {duty*2.5u-0.5n} 2.5u)
Vstream_n stream_n 0 pulse({vio} 0 0 0.5n 0.5n {duty*2.5u-0.5n} 2.5u)

* start muted with the filter empty
* The rails rise from zero with EN low, so the bias is off, both legs are low, the filter
* capacitors are empty and the inductors carry no current. A start at the full rails with the
* bias off stopped in its operating point (Wake-up operating point note).

* start the watchdog's timers empty
* An operating point has seen no stream edge, so it would start every timer charged.
.ic v(xcelda.xcore.xwatchdog.timer_inp_high)=0 v(xcelda.xcore.xwatchdog.timer_inp_low)=0
+ v(xcelda.xcore.xwatchdog.timer_inn_high)=0 v(xcelda.xcore.xwatchdog.timer_inn_low)=0

.save v(outa) v(outb) v(loadp) v(loadn) v(inp) v(inn) v(xcelda.bias_en) v(xcelda.drive_en) v(xcelda.xcore.enable)
.control
set wr_singlescale
set wr_vecnames
tran 2n $&tstop 0 2n
wrdata wakeup.txt v(outa) v(outb) v(loadp) v(loadn) v(inp) v(inn) v(xcelda.bias_en) v(xcelda.drive_en) v(xcelda.xcore.enable)
.endc
.end
