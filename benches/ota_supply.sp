First integrator supply rejection
.include cells/celda_int2.spice

* supplies and bias
* AVDD feeds int1, its load and the bias generator, as in celda_core.
Vdd avdd 0 dc {vdd} ac 0
Vio vio 0 {vio}
Xbias avdd 0 vio ib1 ib2 ib3 ib4 0 celda_bias
Vib3 ib3 avdd 0
Vib4 ib4 avdd 0

* stream and bridge
* The stream is at its 50% average behind the 200 ohm driver. The servo stands for the
* class-D loop and holds the bridge outputs near vdd/2. The 1 MH chokes open the servo in
* AC, and the 1 F capacitors make the bridge outputs AC grounds, as the H-bridge does for
* a differential signal. They return to Vbridge_cm, which carries the bridge's common mode:
* half the battery ripple, since both legs swing between PVDD and PGND.
Vsp streamp 0 dc {vio/2} ac 0
Vsn streamn 0 dc {vio/2} ac 0
Rsp streamp s1p 200
Rsn streamn s1n 200
Vmid mid 0 {vdd/2}
Ea srva mid o1p o1n -5
Eb srvb mid o1p o1n 5
La srva outa 1e6
Lb srvb outb 1e6
Ca outa bridge_cm 1
Cb outb bridge_cm 1
Vbridge_cm bridge_cm 0 dc 0 ac 0

* int1 at trim code 15
Vt0 t0 0 {vio}
Vt1 t1 0 {vio}
Vt2 t2 0 {vio}
Vt3 t3 0 {vio}
Vt4 t4 0 0
Xint1 s1p s1n outa outb o1p o1n o1p o1n vio avdd 0 ib1 t0 t1 t2 t3 t4 0 avdd celda_int1
XW1p o1p 0 cparasitic c=20f
XW1n o1n 0 cparasitic c=20f

* int2 as int1's load
* Int2's inputs take int1's outputs through 100 uF. At DC the servo returns int2's output
* difference to its inputs around VIO, which closes int2 as the whole loop does. It is
* filtered by 10 Mohm and 1 F, so it does not load int1 in AC.
C12p o1p f2p 100u
C12n o1n f2n 100u
E2p g2p vio o2p o2n 0.5
E2n g2n vio o2p o2n -0.5
R2p g2p h2p 10meg
R2n g2n h2n 10meg
C2p h2p 0 1
C2n h2n 0 1
R2q h2p f2p 10meg
R2r h2n f2n 10meg
Xint2 f2p f2n o2p o2n o2p o2n vio avdd 0 ib2 0 avdd celda_int2
XW2p o2p 0 cparasitic c=20f
XW2n o2n 0 cparasitic c=20f

* seed the integrators at VIO
* Some mismatch samples fail the operating point from a cold start, with every node nan.
.nodeset v(o1p)={vio} v(o1n)={vio} v(o2p)={vio} v(o2n)={vio} v(f2p)={vio} v(f2n)={vio}

* Start the operating point with gmin stepping and shunt every node by 1 Tohm, because
* the plain Newton start fails on the drawn int1's extraction.
.option rshunt=1e12 noopiter

.control
set num_threads=1

* check the operating point
op
let cm1 = (v(o1p)+v(o1n))/2
let dm1 = v(o1p)-v(o1n)
let cm2 = (v(o2p)+v(o2n))/2
let bridge = (v(outa)+v(outb))/2
echo "int1 output common mode $&cm1 V, differential $&dm1 V, int2 output common mode $&cm2 V, bridge $&bridge V"
if abs(cm1-v(vio)) > 0.05 or abs(cm2-v(vio)) > 0.05
  echo "error: output common mode away from vcm"
  quit 1
end
if abs(dm1) > 0.05 or abs(bridge-v(mid)) > 0.1
  echo "error: int1 is away from its loop operating point"
  quit 1
end
let ibias = -i(vib3)
if ibias < 5u or ibias > 20u
  echo "error: the bias generator has not started"
  quit 1
end

* drive the stream differentially
alter vsp ac = 0.5
alter vsn ac = -0.5
ac lin 1 10k 10k
alter vsp ac = 0
alter vsn ac = 0
let signal = mag(v(o1p)-v(o1n))
set splot = $curplot
echo "signal gain at 10 kHz $&signal V/V"

* ripple AVDD
alter vdd ac = 1
ac lin 1 10k 10k
alter vdd ac = 0
let ripple = mag(v(o1p)-v(o1n))
set rplot = $curplot
echo "differential output per volt of AVDD at 10 kHz $&ripple V/V"

* ripple the battery: AVDD, and the bridge common mode at half of it
* The bridge common mode reaches the virtual grounds through R_fb, and a mismatch between
* the two R_fb strings turns it into a differential current that the loop takes for stream.
alter vdd ac = 1
alter vbridge_cm ac = 0.5
ac lin 1 10k 10k
alter vdd ac = 0
alter vbridge_cm ac = 0
let battery = mag(v(o1p)-v(o1n))
echo "differential output per volt of battery at 10 kHz $&battery V/V"
let signal = {$splot}.signal
let ripple = {$rplot}.ripple
if signal < 10 or ripple <= 0 or battery <= 0
  echo "error: no signal or no ripple path to compare"
  quit 1
end

* print figures
let psrr_int1_db = db(signal/ripple)
let battery_rej_int1_db = db(signal/battery)
print psrr_int1_db battery_rej_int1_db
.endc
.end
