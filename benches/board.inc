* Board around the core

* Start the operating point with gmin stepping and shunt every node by 1 Tohm, because the
* drawn int1's extraction has floating nets (dummy ends) that make the plain Newton start singular.
.option rshunt=1e12 noopiter

* Integrate the whole loop by the trapezoidal rule and factor it with KLU, at the project's
* reltol of 1e-4 and each deck's 2 ns maximum step. Against Gear's 2nd order and the sparse solver
* this takes about 0.6 times the CPU; hand runs at ff_cold and ss_cold moved ripple rejection by
* 0.12 dB or less, and CI's loop margins moved by 0.52 deg or less (Whole-loop cost note). Block
* testbenches keep Gear.
.option method=trap klu

* battery behind 0.1 ohm, from the deck's supplies include
Rbattery battery supply 0.1

* supply pin decoupling
Cdecouple supply decouple 1u
Rdecouple decouple 0 20m

* stream rail and stream behind 200 ohm
Rvio vio_source vio 1
Rstream_p stream_p inp 200
Rstream_n stream_n inn 200

* enable and trim code 16
Ven en_source 0 {vio}
Ren en_source en 1k
Vtrim_low trim_low 0 0
Vtrim_high trim_high 0 {vio}
Rt0 trim_low t0 1k
Rt1 trim_low t1 1k
Rt2 trim_low t2 1k
Rt3 trim_low t3 1k
Rt4 trim_high t4 1k

* output filter and receiver
* Q of 20 at 40 kHz gives 0.566 ohm in series with each inductor.
La outa la 45u
Rla la loadp 0.566
Ca loadp 0 351.7n
Lb outb lb 45u
Rlb lb loadn 0.566
Cb loadn 0 351.7n
Rreceiver loadp loadn 16
