OTA stability in the three integrator networks

* supplies and references
Vdd avdd 0 {vdd}
Vdd1 avdd1 0 {vdd}
Vio vio 0 {vio}
Vcm1 vcm1 0 dc {vio} ac 0
Vcm2 vcm2 0 dc {vio} ac 0
Vcm3 vcm3 0 dc {vio} ac 0

* bias mirror outputs
* Each OTA gets its own mirror so that no AC path couples the three networks.
Iref1 avdd nref1 10u
XMR1 nref1 nref1 0 0 sg13_hv_nmos w=4u l=4u ng=4
XMB1 ib1 nref1 0 0 sg13_hv_nmos w=4u l=4u ng=4
Iref2 avdd nref2 10u
XMR2 nref2 nref2 0 0 sg13_hv_nmos w=4u l=4u ng=4
XMB2 ib2 nref2 0 0 sg13_hv_nmos w=4u l=4u ng=4
Iref3 avdd nref3 10u
XMR3 nref3 nref3 0 0 sg13_hv_nmos w=4u l=4u ng=4
XMB3 ib3 nref3 0 0 sg13_hv_nmos w=4u l=4u ng=4

* int1 stream and bridge
* The stream is at its 50% average behind the 200 ohm driver. The servo stands for the
* class-D loop and holds the bridge outputs near vdd/2, which puts the virtual grounds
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

* int1 network
XR1a s1p y1n 0 rppd w=1u l=193.25u
XR1b s1n y1p 0 rppd w=1u l=193.25u
XF1a outb f1a 0 rppd w=1u l=132.79u
XF2a f1a f2a 0 rppd w=1u l=132.79u
XF3a f2a f3a 0 rppd w=1u l=132.79u
XF4a f3a y1n 0 rppd w=1u l=132.79u
XF1b outa f1b 0 rppd w=1u l=132.79u
XF2b f1b f2b 0 rppd w=1u l=132.79u
XF3b f2b f3b 0 rppd w=1u l=132.79u
XF4b f3b y1p 0 rppd w=1u l=132.79u
XC1p y1n o1p cap_cmim w=57.7u l=57.7u
XC1n y1p o1n cap_cmim w=57.7u l=57.7u
Vt0 t0 0 {vio}
Vt1 t1 0 {vio}
Vt2 t2 0 {vio}
Vt3 t3 0 {vio}
Vt4 t4 0 0
Xtrim y1p y1n vio avdd 0 t0 t1 t2 t3 t4 celda_trim_dac
XW1p y1p 0 cparasitic c=20f
XW1n y1n 0 cparasitic c=20f
XW1q o1p 0 cparasitic c=30f
XW1r o1n 0 cparasitic c=30f
Xota1 x1p x1n o1p o1n vcm1 avdd1 0 ib1 celda_ota

* int1 load, int2 input resistors
* Their far ends are int2's virtual grounds, which sit at VIO and are quiet in AC.
XL11a o1p l11a 0 rppd w=1u l=112.0u
XL12a l11a l12a 0 rppd w=1u l=112.0u
XL13a l12a l13a 0 rppd w=1u l=112.0u
XL14a l13a vio 0 rppd w=1u l=112.0u
XL11b o1n l11b 0 rppd w=1u l=112.0u
XL12b l11b l12b 0 rppd w=1u l=112.0u
XL13b l12b l13b 0 rppd w=1u l=112.0u
XL14b l13b vio 0 rppd w=1u l=112.0u

* int2 network
* The far ends of the input resistors follow the outputs through chokes, which closes
* the integrator at DC, and are AC grounds like int1's outputs in the loop.
L2p o2p f2p 1e6
L2n o2n f2n 1e6
C2p f2p 0 1
C2n f2n 0 1
XR21a f2p r21a 0 rppd w=1u l=112.0u
XR22a r21a r22a 0 rppd w=1u l=112.0u
XR23a r22a r23a 0 rppd w=1u l=112.0u
XR24a r23a y2n 0 rppd w=1u l=112.0u
XR21b f2n r21b 0 rppd w=1u l=112.0u
XR22b r21b r22b 0 rppd w=1u l=112.0u
XR23b r22b r23b 0 rppd w=1u l=112.0u
XR24b r23b y2p 0 rppd w=1u l=112.0u
XC2p y2n z2p cap_cmim w=182.5u l=182.5u
XZ2p z2p o2p 0 rppd w=1u l=224.2u
XC2n y2p z2n cap_cmim w=182.5u l=182.5u
XZ2n z2n o2n 0 rppd w=1u l=224.2u
XD21 o2p o2p y2n 0 sg13_hv_nmos w=1u l=1u
XD22 y2n y2n o2p 0 sg13_hv_nmos w=1u l=1u
XD23 o2n o2n y2p 0 sg13_hv_nmos w=1u l=1u
XD24 y2p y2p o2n 0 sg13_hv_nmos w=1u l=1u
XW2p y2p 0 cparasitic c=20f
XW2n y2n 0 cparasitic c=20f
XW2q o2p 0 cparasitic c=30f
XW2r o2n 0 cparasitic c=30f
Xota2 x2p x2n o2p o2n vcm2 avdd 0 ib2 celda_ota

* int2 load, int3 input resistors
XL21a o2p l21a 0 rppd w=1u l=140.05u
XL22a l21a l22a 0 rppd w=1u l=140.05u
XL23a l22a l23a 0 rppd w=1u l=140.05u
XL24a l23a vio 0 rppd w=1u l=140.05u
XL21b o2n l21b 0 rppd w=1u l=140.05u
XL22b l21b l22b 0 rppd w=1u l=140.05u
XL23b l22b l23b 0 rppd w=1u l=140.05u
XL24b l23b vio 0 rppd w=1u l=140.05u

* int3 network
L3p o3p f3p 1e6
L3n o3n f3n 1e6
C3p f3p 0 1
C3n f3n 0 1
XR31a f3p r31a 0 rppd w=1u l=140.05u
XR32a r31a r32a 0 rppd w=1u l=140.05u
XR33a r32a r33a 0 rppd w=1u l=140.05u
XR34a r33a y3n 0 rppd w=1u l=140.05u
XR31b f3n r31b 0 rppd w=1u l=140.05u
XR32b r31b r32b 0 rppd w=1u l=140.05u
XR33b r32b r33b 0 rppd w=1u l=140.05u
XR34b r33b y3p 0 rppd w=1u l=140.05u
XC3p y3n z3p cap_cmim w=182.5u l=182.5u
XZ3p z3p o3p 0 rppd w=1u l=224.2u
XC3n y3p z3n cap_cmim w=182.5u l=182.5u
XZ3n z3n o3n 0 rppd w=1u l=224.2u
XD31 o3p o3p y3n 0 sg13_hv_nmos w=1u l=1u
XD32 y3n y3n o3p 0 sg13_hv_nmos w=1u l=1u
XD33 o3n o3n y3p 0 sg13_hv_nmos w=1u l=1u
XD34 y3p y3p o3n 0 sg13_hv_nmos w=1u l=1u
XW3p y3p 0 cparasitic c=20f
XW3n y3n 0 cparasitic c=20f
XW3q o3p 0 cparasitic c=30f
XW3r o3n 0 cparasitic c=30f
Xota3 x3p x3n o3p o3n vcm3 avdd 0 ib3 celda_ota

* int3 load, comparator inputs
* The comparator's 18 um by 0.5 um input gates are taken as 30 fF per side.
XL3p o3p 0 cparasitic c=30f
XL3n o3n 0 cparasitic c=30f

* differential breaks at the OTA inputs
Vi1p x1p y1p dc 0 ac 1
Vi1n x1n y1n dc 0 ac -1
Ii1p 0 x1p dc 0 ac 0
Ii1n 0 x1n dc 0 ac 0
Vi2p x2p y2p dc 0 ac 1
Vi2n x2n y2n dc 0 ac -1
Ii2p 0 x2p dc 0 ac 0
Ii2n 0 x2n dc 0 ac 0
Vi3p x3p y3p dc 0 ac 1
Vi3n x3n y3n dc 0 ac -1
Ii3p 0 x3p dc 0 ac 0
Ii3n 0 x3n dc 0 ac 0

* common-mode drives at the OTA outputs
Ic1p 0 o1p dc 0 ac 0
Ic1n 0 o1n dc 0 ac 0
Ic2p 0 o2p dc 0 ac 0
Ic2n 0 o2n dc 0 ac 0
Ic3p 0 o3p dc 0 ac 0
Ic3n 0 o3n dc 0 ac 0

.control
set num_threads=1

* check the operating point
op
let vg1 = (v(y1p)+v(y1n))/2
let vg2 = (v(y2p)+v(y2n))/2
let vg3 = (v(y3p)+v(y3n))/2
let cm1 = (v(o1p)+v(o1n))/2
let cm2 = (v(o2p)+v(o2n))/2
let cm3 = (v(o3p)+v(o3n))/2
echo "virtual grounds $&vg1 $&vg2 $&vg3 V, output common modes $&cm1 $&cm2 $&cm3 V"
if vg1 < 0.8 or vg1 > 0.95 or vg2 < 1.1 or vg2 > 1.3 or vg3 < 1.1 or vg3 > 1.3
  echo "error: virtual grounds away from their loop operating point"
  quit 1
end
if abs(cm1-1.2) > 0.05 or abs(cm2-1.2) > 0.05 or abs(cm3-1.2) > 0.05
  echo "error: output common mode away from vcm"
  quit 1
end

* read the OTA current
* Take the current from a short transient and not from the operating point, which
* ngspice replaces silently by a transient one when it fails.
tran 1n 500n
let idd = 1
meas tran idd avg i(vdd1) from=300n to=500n
if idd > 0
  echo "error: no OTA supply current"
  quit 1
end
let idd_ua = -1e6*idd

* inject voltage
ac dec 20 10 1g
let vv1 = v(x1p)
let iv1 = i(vi1p)
let vv2 = v(x2p)
let iv2 = i(vi2p)
let vv3 = v(x3p)
let iv3 = i(vi3p)
let aoldb = db((v(o1p)-v(o1n))/(v(x1p)-v(x1n)))

* inject current
foreach k 1 2 3
  alter vi{$k}p ac = 0
  alter vi{$k}n ac = 0
  alter ii{$k}p ac = 1
  alter ii{$k}n ac = -1
end
ac dec 20 10 1g

* combine by Tian's method
* The drive is antisymmetric, so the p side carries the differential half circuit.
let t1 = -1/(1-1/(2*(ac1.iv1*v(x1p)-ac1.vv1*i(vi1p))+ac1.vv1+i(vi1p)))
let t2 = -1/(1-1/(2*(ac1.iv2*v(x2p)-ac1.vv2*i(vi2p))+ac1.vv2+i(vi2p)))
let t3 = -1/(1-1/(2*(ac1.iv3*v(x3p)-ac1.vv3*i(vi3p))+ac1.vv3+i(vi3p)))

* find differential margins
let pm_deg = 360
foreach k 1 2 3
  let tdb = db(t{$k})
  let tph = cph(t{$k})*180/pi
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
  let pm = 180+ph
  echo "int$k differential crossing $&fc Hz, margin $&pm deg"
  if pm < pm_deg
    let pm_deg = pm
  end
end

* find OTA gain and bandwidth
* The bandwidth is taken as the gain-frequency product at 1 MHz, on the single-pole slope,
* because the nulling zero flattens the gain before its unity crossing.
let gain_db = ac1.aoldb[0]
let aoldb = ac1.aoldb
let a1m = -1000
meas ac a1m find aoldb at=1e6
if a1m < -999
  echo "error: no OTA gain at 1 MHz"
  quit 1
end
let gbw_mhz = 10^(a1m/20)

* drive vcm
foreach k 1 2 3
  alter ii{$k}p ac = 0
  alter ii{$k}n ac = 0
  alter vcm{$k} ac = 1
end
ac dec 20 10 1g
let g1 = v(xota1.vcs)/v(xota1.cmc)
let g2 = v(xota2.vcs)/v(xota2.cmc)
let g3 = v(xota3.vcs)/v(xota3.cmc)
let h1 = v(xota1.vcs)/v(vcm1)
let h2 = v(xota2.vcs)/v(vcm2)
let h3 = v(xota3.vcs)/v(vcm3)

* drive output common mode
foreach k 1 2 3
  alter vcm{$k} ac = 0
  alter ic{$k}p ac = 1
  alter ic{$k}n ac = 1
end
ac dec 20 10 1g

* combine the two halves
* The CMFB loop passes through the single node cmc. With vcm driven, vcs depends on
* cmc alone, which gives the forward half from cmc to vcs. With the outputs driven,
* cmc depends on vcs alone, which gives the CMFB amplifier from vcs to cmc. Both are
* taken in the closed loop with their real loads. Their product is the loop gain up to
* the feedthrough from vcm to vcs across the CMFB pair's tail and the coupling from the
* first stage into cmc through the load gates, both a few fF against hundreds.
let tc1 = -ac3.g1*v(xota1.cmc)/v(xota1.vcs)
let tc2 = -ac3.g2*v(xota2.cmc)/v(xota2.vcs)
let tc3 = -ac3.g3*v(xota3.cmc)/v(xota3.vcs)

* find common-mode margins
let cm_pm_deg = 360
foreach k 1 2 3
  let tdb = db(tc{$k})
  let tph = cph(tc{$k})*180/pi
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
  let pm = 180+ph
  let hk = ac3.h{$k}
  let hdb = db(hk/(1-hk))
  let hph = cph(hk/(1-hk))*180/pi
  let fh = -1
  meas ac fh when hdb=0 fall=1
  let phh = -1000
  meas ac phh find hph at=fh
  let pmh = 180+phh
  echo "int$k common-mode crossing $&fc Hz, margin $&pm deg (closed-loop estimate $&pmh deg)"
  if pm < cm_pm_deg
    let cm_pm_deg = pm
  end
end

* print figures
let pm_deg = ac2.pm_deg
let gain_db = ac2.gain_db
let gbw_mhz = ac2.gbw_mhz
let idd_ua = tran1.idd_ua
print pm_deg cm_pm_deg gain_db gbw_mhz idd_ua
.endc
.end
