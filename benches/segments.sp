Resistor segmentation in the loop filter

* The resistors above 100 k in int2 and int3 are their input resistors (116 k and 145 k).
* Chain a draws each as one rppd instance, whose model puts half of the resistor's
* capacitance at each terminal. Chain b draws each as eight series segments, which
* spreads the same capacitance along it. The 58 k zero resistors stay one instance in
* both chains. Any phase difference at 127 kHz is the distributed lag that the single
* instance hides.

* one instance per resistor
.subckt r116_one a b
XR1 a b 0 rppd w=1u l=448.6u
.ends
.subckt r145_one a b
XR1 a b 0 rppd w=1u l=560.8u
.ends

* eight segments per resistor
.subckt r116_eight a b
XR1 a n1 0 rppd w=1u l=55.89u
XR2 n1 n2 0 rppd w=1u l=55.89u
XR3 n2 n3 0 rppd w=1u l=55.89u
XR4 n3 n4 0 rppd w=1u l=55.89u
XR5 n4 n5 0 rppd w=1u l=55.89u
XR6 n5 n6 0 rppd w=1u l=55.89u
XR7 n6 n7 0 rppd w=1u l=55.89u
XR8 n7 b 0 rppd w=1u l=55.89u
.ends
.subckt r145_eight a b
XR1 a n1 0 rppd w=1u l=69.92u
XR2 n1 n2 0 rppd w=1u l=69.92u
XR3 n2 n3 0 rppd w=1u l=69.92u
XR4 n3 n4 0 rppd w=1u l=69.92u
XR5 n4 n5 0 rppd w=1u l=69.92u
XR6 n5 n6 0 rppd w=1u l=69.92u
XR7 n6 n7 0 rppd w=1u l=69.92u
XR8 n7 b 0 rppd w=1u l=69.92u
.ends

* integrator without its input resistors
.subckt stage vgp vgn outp outn vio avdd agnd ibias
XCP vgn zp cap_cmim w=182.5u l=182.5u
XRZP zp outp agnd rppd w=1u l=224.2u
XCN vgp zn cap_cmim w=182.5u l=182.5u
XRZN zn outn agnd rppd w=1u l=224.2u
XD1 outp outp vgn agnd sg13_hv_nmos w=1u l=1u
XD2 vgn vgn outp agnd sg13_hv_nmos w=1u l=1u
XD3 outn outn vgp agnd sg13_hv_nmos w=1u l=1u
XD4 vgp vgp outn agnd sg13_hv_nmos w=1u l=1u
Xota vgp vgn outp outn vio avdd agnd ibias celda_ota
XC1 vgp agnd cparasitic c=20f
XC2 vgn agnd cparasitic c=20f
XC3 outp agnd cparasitic c=30f
XC4 outn agnd cparasitic c=30f
.ends

* bias mirror output
.subckt stage_bias ibias avdd
Iref avdd nref 10u
XMR nref nref 0 0 sg13_hv_nmos w=4u l=4u ng=4
XMB ibias nref 0 0 sg13_hv_nmos w=4u l=4u ng=4
.ends

* supplies and drive
* The drive stands for int1's outputs, a low-impedance source against 116 k.
Vdd avdd 0 {vdd}
Vio vio 0 {vio}
Vinp inp 0 dc {vio} ac 0.5
Vinn inn 0 dc {vio} ac -0.5

* a chain, one instance per resistor
* Each integrator is closed at DC by a 1 MH choke from its output to the far end of
* its input resistor. A 1 F capacitor brings the AC drive to that far end, so the
* filter sees its real drive at 127 kHz and a unity-gain servo at DC. The comparator
* gates load int3 with about 30 fF per side.
Xab2 aib2 avdd stage_bias
Cad2p inp af2p 1
Cad2n inn af2n 1
La2p ao2p af2p 1e6
La2n ao2n af2n 1e6
Xar2p af2p ay2n r116_one
Xar2n af2n ay2p r116_one
Xa2 ay2p ay2n ao2p ao2n vio avdd 0 aib2 stage
Xab3 aib3 avdd stage_bias
Cad3p ao2p af3p 1
Cad3n ao2n af3n 1
La3p ao3p af3p 1e6
La3n ao3n af3n 1e6
Xar3p af3p ay3n r145_one
Xar3n af3n ay3p r145_one
Xa3 ay3p ay3n ao3p ao3n vio avdd 0 aib3 stage
Xal3p ao3p 0 cparasitic c=30f
Xal3n ao3n 0 cparasitic c=30f

* b chain, eight segments per resistor
Xbb2 bib2 avdd stage_bias
Cbd2p inp bf2p 1
Cbd2n inn bf2n 1
Lb2p bo2p bf2p 1e6
Lb2n bo2n bf2n 1e6
Xbr2p bf2p by2n r116_eight
Xbr2n bf2n by2p r116_eight
Xb2 by2p by2n bo2p bo2n vio avdd 0 bib2 stage
Xbb3 bib3 avdd stage_bias
Cbd3p bo2p bf3p 1
Cbd3n bo2n bf3n 1
Lb3p bo3p bf3p 1e6
Lb3n bo3n bf3n 1e6
Xbr3p bf3p by3n r145_eight
Xbr3n bf3n by3p r145_eight
Xb3 by3p by3n bo3p bo3n vio avdd 0 bib3 stage
Xbl3p bo3p 0 cparasitic c=30f
Xbl3n bo3n 0 cparasitic c=30f

.control
set num_threads=1

* check the operating point
op
let cma = (v(ao3p)+v(ao3n))/2
let cmb = (v(bo3p)+v(bo3n))/2
let dma = v(ao3p)-v(ao3n)
let dmb = v(bo3p)-v(bo3n)
echo "int3 output common mode $&cma V and $&cmb V, differential $&dma V and $&dmb V"
if abs(cma-v(vio)) > 0.05 or abs(cmb-v(vio)) > 0.05 or abs(dma) > 0.05 or abs(dmb) > 0.05
  echo "error: loop filter away from its operating point"
  quit 1
end

* compare the phase at the loop crossover
ac lin 3 126k 128k
let one = v(ao3p)-v(ao3n)
let eight = v(bo3p)-v(bo3n)
let gain_one = mag(one[1])
let gain_eight = mag(eight[1])
echo "filter gain at 127 kHz $&gain_one with one instance, $&gain_eight with eight segments"
if gain_one < 0.05 or gain_one > 1 or gain_eight < 0.05 or gain_eight > 1
  echo "error: loop filter gain at 127 kHz out of range"
  quit 1
end
let phase_one = ph(one[1])*180/pi
let phase_eight = ph(eight[1])*180/pi
echo "filter phase at 127 kHz $&phase_one deg with one instance, $&phase_eight deg with eight segments"
let phase_diff_deg = abs(ph(one[1]/eight[1])*180/pi)
print phase_diff_deg
.endc
.end
