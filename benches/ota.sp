OTA stability in the three integrator networks
.include cells/celda_int2.spice
.include cells/celda_int3.spice

* supplies and references
* Each integrator gets its own VIO source, which is its OTA's vcm pin in AC.
Vdd avdd 0 {vdd}
Vdd1 avdd1 0 {vdd}
Vio vio 0 {vio}
Vio1 vio1 0 dc {vio} ac 0
Vio2 vio2 0 dc {vio} ac 0
Vio3 vio3 0 dc {vio} ac 0

* bias
* Int1 takes the bias generator's output, so its current budget follows the corner. The
* other blocks get a mirror each, the size of a celda_bias output, so that the bias
* couples no network to another.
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

* stream and bridge
* The stream is at its 50% average behind the 200 ohm driver. The servo stands for the
* class-D loop and holds the bridge outputs near vdd/2, which puts int1's virtual grounds
* where the loop has them. The 1 MH chokes open the servo in AC and the 1 F capacitors
* make the bridge outputs AC grounds, as the H-bridge does.
Vstream stream 0 {vio/2}
Rsp stream s1p 200
Rsn stream s1n 200
Vmid mid 0 {vdd/2}
Ea srva mid o1p o1n -5
Eb srvb mid o1p o1n 5
La srva outa 1e6
Lb srvb outb 1e6
Ca outa 0 1
Cb outb 0 1

* int1 at trim code 15
Vt0 t0 0 {vio}
Vt1 t1 0 {vio}
Vt2 t2 0 {vio}
Vt3 t3 0 {vio}
Vt4 t4 0 0
Xint1 s1p s1n outa outb o1p o1n x1p x1n vio1 avdd1 0 ib1 t0 t1 t2 t3 t4 0 avdd1 celda_int1
XW1p o1p 0 cparasitic c=20f
XW1n o1n 0 cparasitic c=20f

* int2 as int1's load, loaded by int3
* Int2's inputs take int1's outputs through 100 uF, so int1 sees int2's own input network
* and virtual grounds in AC. At DC the servo returns int2's output difference to its
* inputs around VIO, which closes int2 as the whole loop does. The servo carries almost
* no DC current, so it is filtered by 10 Mohm and 1 F and fed through 10 Mohm, which
* keeps it from loading the stage before down to 10 Hz. Chokes of 1 GH in its place moved
* the margins by up to 3 deg, a numerical effect that the resistors do not show.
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
Xint2 f2p f2n o2p o2n x2p x2n vio2 avdd 0 ib2 0 avdd celda_int2
XW2p o2p 0 cparasitic c=20f
XW2n o2n 0 cparasitic c=20f

* int3, loaded by the comparator
* The servo sets 30 mV across int3's outputs, which tips the comparator into one of its
* states as in the loop and not onto its metastable point. A run where it has taken no
* state is refused below.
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
Xint3 f3p f3n o3p o3n x3p x3n vio3 avdd 0 ib3 0 avdd celda_int3
XW3p o3p 0 cparasitic c=20f
XW3n o3n 0 cparasitic c=20f
Xcomparator o3n o3p drva drvb avdd 0 ib4 celda_comparator
XWda drva 0 cparasitic c=10f
XWdb drvb 0 cparasitic c=10f

* differential breaks between each OTA output and its capacitor plate
* The breaks sit on the integrator ports that celda_core joins, so int1's also holds for
* its extracted layout.
Vi1p x1p o1p dc 0 ac 0
Vi1n x1n o1n dc 0 ac 0
Ii1p 0 x1p dc 0 ac 0
Ii1n 0 x1n dc 0 ac 0
Vi2p x2p o2p dc 0 ac 0
Vi2n x2n o2n dc 0 ac 0
Ii2p 0 x2p dc 0 ac 0
Ii2n 0 x2n dc 0 ac 0
Vi3p x3p o3p dc 0 ac 0
Vi3n x3n o3n dc 0 ac 0
Ii3p 0 x3p dc 0 ac 0
Ii3n 0 x3n dc 0 ac 0

* sink at int1's outp for its source capability
Isink1 o1p 0 dc 0

* resistor units at the corner, for int1's current budget
Vunit_in unit_in 0 1
XRunit_in unit_in unit_half 0 rppd w=4u l=176.5u
XRunit_in2 unit_half 0 0 rppd w=4u l=176.5u
Vunit_int2 unit_int2 0 1
XRunit_int2 unit_int2 0 0 rppd w=1u l=62.07u
Vunit_sense unit_sense 0 1
XRunit_sense unit_sense 0 0 rppd w=1u l=190u

* common-mode drives at the OTA outputs
Ic2p 0 o2p dc 0 ac 0
Ic2n 0 o2n dc 0 ac 0
Ic3p 0 o3p dc 0 ac 0
Ic3n 0 o3n dc 0 ac 0

* Start the operating point with gmin stepping and shunt every node by 1 Tohm, because
* the plain Newton start fails on the drawn int1's extraction.
.option rshunt=1e12 noopiter

.control
set num_threads=1

* check the operating point
op
let cm1 = (v(o1p)+v(o1n))/2
let cm2 = (v(o2p)+v(o2n))/2
let cm3 = (v(o3p)+v(o3n))/2
let dm1 = v(o1p)-v(o1n)
let dm3 = v(o3p)-v(o3n)
let bridge = (v(outa)+v(outb))/2
let vg2 = (v(xint2.vgp)+v(xint2.vgn))/2
let vg3 = (v(xint3.vgp)+v(xint3.vgn))/2
let decided = abs(v(drva)-v(drvb))
echo "output common modes $&cm1 $&cm2 $&cm3 V, bridge $&bridge V, int2 and int3 virtual grounds $&vg2 $&vg3 V"
if abs(cm1-v(vio)) > 0.05 or abs(cm2-v(vio)) > 0.05 or abs(cm3-v(vio)) > 0.05
  echo "error: output common mode away from vcm"
  quit 1
end
if abs(dm1) > 0.01 or abs(bridge-v(mid)) > 0.1 or abs(vg2-v(vio)) > 0.1 or abs(vg3-v(vio)) > 0.1
  echo "error: an integrator is away from its loop operating point"
  quit 1
end
if abs(dm3-0.03) > 0.005 or decided < v(avdd)/2
  echo "error: the comparator has not taken a state"
  quit 1
end

* read the int1 OTA current
* The current is read at the operating point, because transients of this bench stopped
* with 'timestep too small' on the large servo parts. The checks above catch an operating
* point that ngspice has replaced by a transient one with a latch left in between.
let idd = i(vdd1)
if idd > -10u
  echo "error: no OTA supply current"
  quit 1
end
set idd_ua = "$&idd"

* budget int1's output current
* A stream edge that the bridge has not answered yet pulls the virtual ground through
* R_in (two units) and R_fb (six units) to ground, and that current comes from the OTA
* output through C1. Int2's input (three units of its own) and the sense divider (four
* units) add their share at 0.4 V, the end of the output swing. The source capability is
* the extra sink current at outp that pulls it 0.1 V below its operating point.
let vg1 = (v(xint1.vgp)+v(xint1.vgn))/2
let unit_in = -1/i(vunit_in)
let unit_int2 = -1/i(vunit_int2)
let unit_sense = -1/i(vunit_sense)
let demand = vg1/(2*unit_in)+vg1/(6*unit_in)+0.4/(3*unit_int2)+0.4/(4*unit_sense)
set demand_ua = "$&demand"
let out_rest = v(o1p)
set out_rest = "$&out_rest"
dc isink1 0 200u 0.5u
let sag = $out_rest - v(o1p)
let source = -1
meas dc source when sag=0.1 cross=1
if source < 0
  echo "error: int1's output never sagged by 0.1 V up to 200 uA"
  quit 1
end
set source_ua = "$&source"

* break each differential loop in turn
* Tian's method needs a voltage and a current injection at the same break with every
* other source quiet, because the networks load each other as in the loop. The drive
* is antisymmetric, so the p side carries the differential half circuit.
set pm_worst = 360
foreach k 1 2 3
  alter vi{$k}p ac = 1
  alter vi{$k}n ac = -1
  ac dec 20 10 1g
  let vv = v(x{$k}p)
  let iv = i(vi{$k}p)
  set vplot = $curplot
  set vplot{$k} = $curplot
  alter vi{$k}p ac = 0
  alter vi{$k}n ac = 0
  alter ii{$k}p ac = 1
  alter ii{$k}n ac = -1
  ac dec 20 10 1g
  alter ii{$k}p ac = 0
  alter ii{$k}n ac = 0
  let vv = {$vplot}.vv
  let iv = {$vplot}.iv
  let t = -1/(1-1/(2*(iv*v(x{$k}p)-vv*i(vi{$k}p))+vv+i(vi{$k}p)))
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let fc = -1
  meas ac fc when tdb=0 fall=1
  if fc < 0
    echo "error: no differential unity crossing in the int$k network"
    quit 1
  end
  let ph = -1000
  meas ac ph find tph at=fc
  if ph < -999
    echo "error: no differential phase in the int$k network"
    quit 1
  end
  let pm = 180+ph-360*floor((ph+180)/360)
  echo "int$k differential crossing $&fc Hz, margin $&pm deg"
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
end

* find OTA gain and bandwidth in int2
* Int1's OTA inputs are inside its cell, so the gain is read on the same OTA in int2,
* whose load is int3's input network. The bandwidth is taken as the gain-frequency
* product at 1 MHz, on the single-pole slope, because the nulling zero flattens the
* gain before its unity crossing.
setplot $vplot2
let aoldb = db((v(o2p)-v(o2n))/(v(xint2.vgp)-v(xint2.vgn)))
let gain = aoldb[0]
let a1m = -1000
meas ac a1m find aoldb at=1e6
if a1m < -999
  echo "error: no OTA gain at 1 MHz"
  quit 1
end
let gbw = 10^(a1m/20)
set gain_db = "$&gain"
set gbw_mhz = "$&gbw"

* estimate the int1 common-mode margin at its ports
* The CMFB loop of int1's OTA closes inside the cell, where the extracted layout has no
* stable net names, so it is not broken. The vcm pin is int1's vio port, and the output
* common mode follows vcm as T/(1+T) when the sense divider is taken as exact, which
* gives T. The same estimate is printed for int2 and int3 beside their broken loops.
alter vio1 ac = 1
ac dec 20 10 1g
alter vio1 ac = 0
let h = (v(o1p)+v(o1n))/2/v(vio1)
let tp = h/(1-h)
let tdb = db(tp)
let tph = cph(tp)*180/pi
let fc = -1
meas ac fc when tdb=0 fall=1
if fc < 0
  echo "error: no common-mode unity crossing in the int1 network"
  quit 1
end
let ph = -1000
meas ac ph find tph at=fc
if ph < -999
  echo "error: no common-mode phase in the int1 network"
  quit 1
end
let pm = 180+ph-360*floor((ph+180)/360)
echo "int1 common-mode crossing $&fc Hz, margin $&pm deg (port estimate)"
set cm_worst = "$&pm"

* break the int2 and int3 common-mode loops at cmc
* With vcm driven, vcs depends on cmc alone, which gives the forward half from cmc to
* vcs. With the outputs driven, cmc depends on vcs alone, which gives the CMFB amplifier
* from vcs to cmc. Their product is the loop gain up to the feedthrough from vcm to vcs
* across the CMFB pair's tail and the coupling from the first stage into cmc through the
* load gates, both a few fF against hundreds.
foreach k 2 3
  alter vio{$k} ac = 1
  ac dec 20 10 1g
  alter vio{$k} ac = 0
  let g = v(xint{$k}.xota.vcs)/v(xint{$k}.xota.cmc)
  let h = (v(o{$k}p)+v(o{$k}n))/2/v(vio{$k})
  let tp = h/(1-h)
  let tpdb = db(tp)
  let tpph = cph(tp)*180/pi
  let fp = -1
  meas ac fp when tpdb=0 fall=1
  let php = -1000
  meas ac php find tpph at=fp
  if fp < 0 or php < -999
    echo "error: no common-mode port estimate in the int$k network"
    quit 1
  end
  set gplot = $curplot
  alter ic{$k}p ac = 1
  alter ic{$k}n ac = 1
  ac dec 20 10 1g
  alter ic{$k}p ac = 0
  alter ic{$k}n ac = 0
  let tc = -{$gplot}.g*v(xint{$k}.xota.cmc)/v(xint{$k}.xota.vcs)
  let tdb = db(tc)
  let tph = cph(tc)*180/pi
  let fc = -1
  meas ac fc when tdb=0 fall=1
  if fc < 0
    echo "error: no common-mode unity crossing in the int$k network"
    quit 1
  end
  let ph = -1000
  meas ac ph find tph at=fc
  if ph < -999
    echo "error: no common-mode phase in the int$k network"
    quit 1
  end
  let pm = 180+ph-360*floor((ph+180)/360)
  let pmp = 180+{$gplot}.php-360*floor(({$gplot}.php+180)/360)
  echo "int$k common-mode crossing $&fc Hz, margin $&pm deg (port estimate $&pmp deg)"
  if pm < $cm_worst
    set cm_worst = "$&pm"
  end
end

* print figures
* pm_deg covers all three networks. cm_pm_deg covers int1 by its port estimate, which
* reads about 13 deg below a broken loop because the sense divider's capacitive ratio is
* taken as one, and int2 and int3 by their broken loops. gain_db and gbw_mhz are int2's
* OTA, and idd_ua is int1's. int1_source_ratio is int1's source capability over its
* demand at a stream edge.
let pm_deg = $pm_worst
let cm_pm_deg = $cm_worst
let gain_db = $gain_db
let gbw_mhz = $gbw_mhz
let idd_ua = -1e6*$idd_ua
let int1_source_ua = 1e6*$source_ua
let int1_demand_ua = 1e6*$demand_ua
let int1_source_ratio = int1_source_ua/int1_demand_ua
print pm_deg cm_pm_deg gain_db gbw_mhz idd_ua int1_source_ua int1_demand_ua int1_source_ratio
.endc
.end
