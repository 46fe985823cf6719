Stream watchdog with the drivers, bridge and hold switches

* case switches, changed between the runs
.param duty=0.5 inp_stuck=1 inn_stuck=0

* stream timing
* Four normal periods end with the stuck line's edge at 10.5 us, and the line returns 14 us later.
.param period=2.5u stream_start=0.5u edge=0.5n stream_stop={stream_start+4*period} stuck_for=14u loop_delay=30n
.param stream_return={stream_stop+stuck_for}

* battery behind 0.1 ohm, with decoupling
Vbattery battery 0 {vdd}
Rbattery battery supply 0.1
Cdecouple supply decouple 1u
Rdecouple decouple 0 20m

* stream rail
Vvio vio_source 0 {vio}
Rvio vio_source vio 1

* INP behind 200 ohm: normal periods, the stuck level, then the returned stream
Vinp_normal inp_1 0 PULSE(0 {vio} {stream_start} {edge} {edge} {duty*period-edge} {period} {4+1000*(1-inp_stuck)})
Vinp_stuck inp_2 inp_1 PULSE(0 {vio*inp_stuck} {stream_stop} {edge} {edge} {stuck_for-edge} {2*stuck_for} 1)
Vinp_return stream_p inp_2 PULSE(0 {vio*inp_stuck} {stream_return+(1-duty)*period} {edge} {edge} {duty*period-edge} {period} 100)
Rstream_p stream_p inp 200

* INN behind 200 ohm, the complement
Vinn_normal inn_1 0 PULSE({vio} 0 {stream_start} {edge} {edge} {duty*period-edge} {period} {4+1000*(1-inn_stuck)})
Vinn_stuck inn_2 inn_1 PULSE(0 {-vio*inn_stuck} {stream_stop} {edge} {edge} {stuck_for-edge} {2*stuck_for} 1)
Vinn_return stream_n inn_2 PULSE(0 {-vio*inn_stuck} {stream_return+(1-duty)*period} {edge} {edge} {duty*period-edge} {period} 100)
Rstream_n stream_n inn 200

* comparator outputs following INP, at AVDD levels behind 1 kOhm
Vdrive_a_normal drive_a_1 0 PULSE(0 {vdd} {stream_start+loop_delay} 2n 2n {duty*period-2n} {period} {4+1000*(1-inp_stuck)})
Vdrive_a_stuck drive_a_2 drive_a_1 PULSE(0 {vdd*inp_stuck} {stream_stop+loop_delay} 2n 2n {stuck_for-2n} {2*stuck_for} 1)
Vdrive_a_return drive_a_source drive_a_2 PULSE(0 {vdd*inp_stuck} {stream_return+(1-duty)*period+loop_delay} 2n 2n {duty*period-2n} {period} 100)
Rdrive_a drive_a_source drive_a 1k
Vdrive_b_normal drive_b_1 0 PULSE({vdd} 0 {stream_start+loop_delay} 2n 2n {duty*period-2n} {period} {4+1000*(1-inp_stuck)})
Vdrive_b_stuck drive_b_2 drive_b_1 PULSE(0 {-vdd*inp_stuck} {stream_stop+loop_delay} 2n 2n {stuck_for-2n} {2*stuck_for} 1)
Vdrive_b_return drive_b_source drive_b_2 PULSE(0 {-vdd*inp_stuck} {stream_return+(1-duty)*period+loop_delay} 2n 2n {duty*period-2n} {period} 100)
Rdrive_b drive_b_source drive_b 1k

* sequencer's arm behind 1 kOhm
Varm arm_source 0 {vio}
Rarm arm_source arm 1k

* watchdog, with its own supply currents sensed
Vwatchdog_vio vio vio_watchdog 0
Vwatchdog_avdd supply avdd_watchdog 0
Xwatchdog inp inn arm enable hold holdb vio_watchdog avdd_watchdog 0 celda_watchdog

* drivers and bridge
Xdriver_a drive_a enable gpa gna supply 0 celda_gate_driver
Xdriver_b drive_b enable gpb gnb supply 0 celda_gate_driver
Xbridge gpa gna gpb gnb outa outb supply 0 celda_hbridge
XCenable enable 0 cparasitic c=20f

* output filter and receiver
La outa la 45u
Rla la loadp 0.566
Ca loadp 0 351.7n
Lb outb lb 45u
Rlb lb loadn 0.566
Cb loadn 0 351.7n
Rreceiver loadp loadn 16

* hold switches across the three integrators' networks
* Six transmission gates of a few um each, between nodes held at VIO by int2's input resistance.
Rnetwork_p vio network_p 48.05k
Rnetwork_n vio network_n 48.05k
XSN1 network_p hold network_n 0 sg13_hv_nmos w=4u l=0.6u
XSN2 network_p hold network_n 0 sg13_hv_nmos w=4u l=0.6u
XSN3 network_p hold network_n 0 sg13_hv_nmos w=4u l=0.6u
XSN4 network_p hold network_n 0 sg13_hv_nmos w=4u l=0.6u
XSN5 network_p hold network_n 0 sg13_hv_nmos w=4u l=0.6u
XSN6 network_p hold network_n 0 sg13_hv_nmos w=4u l=0.6u
XSP1 network_p holdb network_n supply sg13_hv_pmos w=4u l=0.5u
XSP2 network_p holdb network_n supply sg13_hv_pmos w=4u l=0.5u
XSP3 network_p holdb network_n supply sg13_hv_pmos w=4u l=0.5u
XSP4 network_p holdb network_n supply sg13_hv_pmos w=4u l=0.5u
XSP5 network_p holdb network_n supply sg13_hv_pmos w=4u l=0.5u
XSP6 network_p holdb network_n supply sg13_hv_pmos w=4u l=0.5u
XChold hold 0 cparasitic c=150f
XCholdb holdb 0 cparasitic c=150f
XCnetwork_p network_p 0 cparasitic c=50f
XCnetwork_n network_n 0 cparasitic c=50f

* start the timers just retriggered
* A DC operating point has seen no edge, so without these the watchdog starts timed out.
.ic v(xwatchdog.timer_inp_high)=0 v(xwatchdog.timer_inp_low)=0 v(xwatchdog.timer_inn_high)=0 v(xwatchdog.timer_inn_low)=0

* seed the power gates, since the drivers' operating point fails to converge without it
.nodeset v(gpa)={vdd} v(gna)={vdd} v(gpb)=0 v(gnb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(enable) v(hold) v(holdb) v(outa) v(outb) i(vwatchdog_vio) i(vwatchdog_avdd)
save v(xwatchdog.timer_inp_high) v(xwatchdog.timer_inp_low) v(xwatchdog.timer_inn_high) v(xwatchdog.timer_inn_low)

* stop INP high
alterparam duty=0.5
alterparam inp_stuck=1
alterparam inn_stuck=0
reset
tran 2n 28u
wrdata watchdog_inp_stuck.txt v(inp) v(inn) v(enable) v(hold) v(holdb) v(outa) v(outb) i(vwatchdog_vio) i(vwatchdog_avdd)
destroy all

* stop INN low
alterparam inp_stuck=0
alterparam inn_stuck=1
reset
tran 2n 28u
wrdata watchdog_inn_stuck.txt v(inp) v(inn) v(enable) v(hold) v(holdb) v(outa) v(outb) i(vwatchdog_vio) i(vwatchdog_avdd)
destroy all

* run the stream at 2% duty
alterparam inn_stuck=0
alterparam duty=0.02
reset
tran 2n 28u
wrdata watchdog_duty_2.txt v(inp) v(inn) v(enable) v(hold) v(holdb) v(outa) v(outb) i(vwatchdog_vio) i(vwatchdog_avdd)
+ v(xwatchdog.timer_inp_high) v(xwatchdog.timer_inp_low) v(xwatchdog.timer_inn_high) v(xwatchdog.timer_inn_low)
destroy all

* run the stream at 98% duty
alterparam duty=0.98
reset
tran 2n 28u
wrdata watchdog_duty_98.txt v(inp) v(inn) v(enable) v(hold) v(holdb) v(outa) v(outb) i(vwatchdog_vio) i(vwatchdog_avdd)
+ v(xwatchdog.timer_inp_high) v(xwatchdog.timer_inp_low) v(xwatchdog.timer_inn_high) v(xwatchdog.timer_inn_low)
.endc
.end
