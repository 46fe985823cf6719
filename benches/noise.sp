Loop-filter noise at the receiver
* The DC servo stands for the loop, whose gain is far above one across the audio band,
* so the receiver sees int1's input noise times the loop's noise gain.

* supplies
Vbattery supply 0 {vdd}
Vvio vio_source 0 {vio}
Rvio vio_source vio 1

* stream average behind 200 ohm
Vstream stream 0 dc {vio/2} ac 1
Rstream_p stream inp 200
Rstream_n stream inn 200

* enable and trim code 16
Ven en 0 {vio}
Vtrim_high t4 0 {vio}
Vtrim_low trim_low 0 0
Rt0 trim_low t0 1k
Rt1 trim_low t1 1k
Rt2 trim_low t2 1k
Rt3 trim_low t3 1k

* first integrator in its DC servo
Xbias supply 0 en ib_int1 ib_spare2 ib_spare3 ib_spare4 0 celda_bias
Xint1 inp inn outa outb y1p y1n y1p y1n vio supply 0 ib_int1 t0 t1 t2 t3 t4 0 supply celda_int1
Eservo_a outa 0 vol='vdd/2 - 5*v(y1p,y1n)'
Eservo_b outb 0 vol='vdd/2 + 5*v(y1p,y1n)'

* unused bias outputs into diode loads
XMload2 ib_spare2 ib_spare2 supply supply sg13_hv_pmos w=4u l=2u
XMload3 ib_spare3 ib_spare3 supply supply sg13_hv_pmos w=4u l=2u
XMload4 ib_spare4 ib_spare4 supply supply sg13_hv_pmos w=4u l=2u

* output filter and receiver
La outa la 45u
Rla la loadp 0.566
Ca loadp 0 351.7n
Lb outb lb 45u
Rlb lb loadn 0.566
Cb loadn 0 351.7n
Rreceiver loadp loadn 16

* Start the operating point with gmin stepping and shunt every node by 1 Tohm, because
* the plain Newton start fails on the drawn int1's extraction.
.option rshunt=1e12 noopiter

.control
set wr_singlescale
set wr_vecnames
op
noise v(loadp,loadn) Vstream dec 20 10 40k
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
