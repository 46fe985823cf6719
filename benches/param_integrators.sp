Integrator networks and their OTAs in AC, for the model's parameters
.include cells/celda_int2.spice
.include cells/celda_int3.spice

* supplies and references
Vdd avdd 0 {vdd}
Vio vio 0 {vio}

* bias
* Int1 takes the bias generator's output and the other blocks a mirror each, as in the
* OTA stability testbench.
Ven en 0 {vio}
Xbias avdd 0 en ib1 spare2 spare3 spare4 spare5 celda_bias
Vspare2 spare2 0 1.5
Vspare3 spare3 0 1.5
Vspare4 spare4 0 1.5
Vspare5 spare5 0 1.5
Iref2 avdd nref2 10u
XMR2 nref2 nref2 0 0 sg13_hv_nmos w=4u l=4u ng=4
XMB2 ib2 nref2 0 0 sg13_hv_nmos w=4u l=4u ng=4
Iref3 avdd nref3 10u
XMR3 nref3 nref3 0 0 sg13_hv_nmos w=4u l=4u ng=4
XMB3 ib3 nref3 0 0 sg13_hv_nmos w=4u l=4u ng=4
Iref4 avdd nref4 10u
XMR4 nref4 nref4 0 0 sg13_hv_nmos w=4u l=4u ng=4
XMB4 ib4 nref4 0 0 sg13_hv_nmos w=4u l=4u ng=4

* stream at its 50% average behind the 200 ohm driver, driven differentially in AC
Vstreamp streamp 0 dc {vio/2} ac 0
Vstreamn streamn 0 dc {vio/2} ac 0
Rsp streamp s1p 200
Rsn streamn s1n 200

* bridge servo
* The servo holds the bridge outputs near vdd/2 and the 1 MH chokes open it in AC. The
* 1 F capacitors return to sources that are quiet in the stream run and drive the
* bridge outputs in the bridge run.
Vmid mid 0 {vdd/2}
Ea srva mid o1p o1n -5
Eb srvb mid o1p o1n 5
La srva outa 1e6
Lb srvb outb 1e6
Ca outa bra 1
Cb outb brb 1
Vbra bra 0 dc 0 ac 0
Vbrb brb 0 dc 0 ac 0

* int1 at trim code 15
* The zero-volt sources read the current into each resistor port.
Vt0 t0 0 {vio}
Vt1 t1 0 {vio}
Vt2 t2 0 {vio}
Vt3 t3 0 {vio}
Vt4 t4 0 0
Vs1p s1p s1pi 0
Vs1n s1n s1ni 0
Vf1a outa outai 0
Vf1b outb outbi 0
Xint1 s1pi s1ni outai outbi o1p o1n o1p o1n vio avdd 0 ib1 t0 t1 t2 t3 t4 0 avdd celda_int1
XW1p o1p 0 cparasitic c=20f
XW1n o1n 0 cparasitic c=20f

* int2 as int1's load, loaded by int3
* The DC servo closes int2 around VIO as in the OTA stability testbench and loads
* nothing above 10 Hz.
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
Vs2p f2p f2pi 0
Vs2n f2n f2ni 0
Xint2 f2pi f2ni o2p o2n o2p o2n vio avdd 0 ib2 0 avdd celda_int2
XW2p o2p 0 cparasitic c=20f
XW2n o2n 0 cparasitic c=20f

* int3, loaded by the comparator
* The servo sets 30 mV across int3's outputs, which puts the comparator into one state.
C23p o2p f3p 100u
C23n o2n f3n 100u
E3p g3p vio o3p o3n 0.5
E3n g3n vio o3p o3n -0.5
Vd3p g3p d3p 0.015
Vd3n g3n d3n -0.015
R3p d3p h3p 10meg
R3n d3n h3n 10meg
C3p h3p 0 1
C3n h3n 0 1
R3q h3p f3p 10meg
R3r h3n f3n 10meg
Vs3p f3p f3pi 0
Vs3n f3n f3ni 0
Xint3 f3pi f3ni o3p o3n o3p o3n vio avdd 0 ib3 0 avdd celda_int3
XW3p o3p 0 cparasitic c=20f
XW3n o3n 0 cparasitic c=20f
Xcomparator o3n o3p drva drvb avdd 0 ib4 celda_comparator
XWda drva 0 cparasitic c=10f
XWdb drvb 0 cparasitic c=10f

* Start the operating point with gmin stepping and shunt every node by 1 Tohm, because
* the plain Newton start fails on the drawn int1's extraction.
.option rshunt=1e12 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check the operating point
op
let cm1 = (v(o1p)+v(o1n))/2
let cm2 = (v(o2p)+v(o2n))/2
let cm3 = (v(o3p)+v(o3n))/2
let dm1 = v(o1p)-v(o1n)
let dm3 = v(o3p)-v(o3n)
let bridge = (v(outa)+v(outb))/2
let decided = abs(v(drva)-v(drvb))
echo "output common modes $&cm1 $&cm2 $&cm3 V, bridge $&bridge V"
if abs(cm1-v(vio)) > 0.05 or abs(cm2-v(vio)) > 0.05 or abs(cm3-v(vio)) > 0.05
  echo "error: output common mode away from vcm"
  quit 1
end
if abs(dm1) > 0.01 or abs(bridge-v(mid)) > 0.1
  echo "error: int1 is away from its loop operating point"
  quit 1
end
if abs(dm3-0.03) > 0.005 or decided < v(avdd)/2
  echo "error: the comparator has not taken a state"
  quit 1
end

* drive the stream
alter vstreamp ac = 0.5
alter vstreamn ac = -0.5
ac dec 20 10 100meg
alter vstreamp ac = 0
alter vstreamn ac = 0
let frequency_hz = real(frequency)

* read each OTA between its virtual grounds and its outputs
let a1 = (v(o1p)-v(o1n))/(v(xint1.vgp)-v(xint1.vgn))
let a2 = (v(o2p)-v(o2n))/(v(xint2.vgp)-v(xint2.vgn))
let a3 = (v(o3p)-v(o3n))/(v(xint3.vgp)-v(xint3.vgn))
let ota1_re = real(a1)
let ota1_im = imag(a1)
let ota2_re = real(a2)
let ota2_im = imag(a2)
let ota3_re = real(a3)
let ota3_im = imag(a3)

* read the input resistors and the feedback branches
* Each input port's resistor runs to the virtual ground vgn on the p side. The feedback
* branch carries the resistor currents from vgn to the output, so the OTA's load on
* the output does not enter it.
let in1_z = (v(s1pi)-v(s1ni)-v(xint1.vgn)+v(xint1.vgp))/(i(vs1p)-i(vs1n))
let in2_z = (v(f2pi)-v(f2ni)-v(xint2.vgn)+v(xint2.vgp))/(i(vs2p)-i(vs2n))
let in3_z = (v(f3pi)-v(f3ni)-v(xint3.vgn)+v(xint3.vgp))/(i(vs3p)-i(vs3n))
let fb2_z = (v(xint2.vgn)-v(xint2.vgp)-v(o2p)+v(o2n))/(i(vs2p)-i(vs2n))
let fb3_z = (v(xint3.vgn)-v(xint3.vgp)-v(o3p)+v(o3n))/(i(vs3p)-i(vs3n))
let in1_re = real(in1_z)
let in1_im = imag(in1_z)
let in2_re = real(in2_z)
let in2_im = imag(in2_z)
let in3_re = real(in3_z)
let in3_im = imag(in3_z)
let fb2_re = real(fb2_z)
let fb2_im = imag(fb2_z)
let fb3_re = real(fb3_z)
let fb3_im = imag(fb3_z)
set stream_plot = $curplot

* drive the bridge outputs for int1's feedback resistors
alter vbra ac = 0.5
alter vbrb ac = -0.5
ac dec 20 10 100meg
alter vbra ac = 0
alter vbrb ac = 0
let br1_z = (v(outbi)-v(outai)-v(xint1.vgn)+v(xint1.vgp))/(i(vf1b)-i(vf1a))
let br1_re = real(br1_z)
let br1_im = imag(br1_z)

* take int1's capacitor from both runs
* The capacitor carries the sum of the input and feedback currents in each run.
let c1s_z = ({$stream_plot}.v(xint1.vgn)-{$stream_plot}.v(xint1.vgp)-{$stream_plot}.v(o1p)+{$stream_plot}.v(o1n))/({$stream_plot}.i(vs1p)-{$stream_plot}.i(vs1n)+{$stream_plot}.i(vf1b)-{$stream_plot}.i(vf1a))
let c1b_z = (v(xint1.vgn)-v(xint1.vgp)-v(o1p)+v(o1n))/(i(vs1p)-i(vs1n)+i(vf1b)-i(vf1a))
let c1s_re = real(c1s_z)
let c1s_im = imag(c1s_z)
let c1b_re = real(c1b_z)
let c1b_im = imag(c1b_z)

wrdata param_integrators.txt {$stream_plot}.frequency_hz {$stream_plot}.ota1_re {$stream_plot}.ota1_im {$stream_plot}.ota2_re {$stream_plot}.ota2_im {$stream_plot}.ota3_re {$stream_plot}.ota3_im {$stream_plot}.in1_re {$stream_plot}.in1_im {$stream_plot}.in2_re {$stream_plot}.in2_im {$stream_plot}.in3_re {$stream_plot}.in3_im {$stream_plot}.fb2_re {$stream_plot}.fb2_im {$stream_plot}.fb3_re {$stream_plot}.fb3_im br1_re br1_im c1s_re c1s_im c1b_re c1b_im
.endc
.end
