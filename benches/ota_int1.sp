OTA stability in the drawn first integrator

* supplies and references
Vdd avdd 0 {vdd}
Vio vio 0 {vio}

* bias mirror output
Iref avdd nref 10u
XMR nref nref 0 0 sg13_hv_nmos w=4u l=4u ng=4
XMB ib nref 0 0 sg13_hv_nmos w=4u l=4u ng=4

* stream and bridge
* The stream is at its 50% average behind the 200 ohm driver. The servo stands for the
* class-D loop and holds the bridge outputs near vdd/2. The 1 MH chokes open the servo
* in AC and the 1 F capacitors make the bridge outputs AC grounds, as the H-bridge does.
Vstream stream 0 {vio/2}
Rsp stream sp 200
Rsn stream sn 200
Vmid mid 0 {vdd/2}
Ea srva mid outp outn -5
Eb srvb mid outp outn 5
La srva outa 1e6
Lb srvb outb 1e6
Ca outa 0 1
Cb outb 0 1

* first integrator at trim code 15
Vt0 t0 0 {vio}
Vt1 t1 0 {vio}
Vt2 t2 0 {vio}
Vt3 t3 0 {vio}
Vt4 t4 0 0
Xint1 sp sn outa outb outp outn platep platen vio avdd 0 ib t0 t1 t2 t3 t4 0 avdd celda_int1

* int2 input resistors as load
* Their far ends are int2's virtual grounds, which sit at VIO and are quiet in AC.
XL1a outp l1a 0 rppd w=1u l=62.07u
XL2a l1a l2a 0 rppd w=1u l=62.07u
XL3a l2a vio 0 rppd w=1u l=62.07u
XL1b outn l1b 0 rppd w=1u l=62.07u
XL2b l1b l2b 0 rppd w=1u l=62.07u
XL3b l2b vio 0 rppd w=1u l=62.07u

* differential break between the OTA outputs and the capacitor plates
Vip platep outp dc 0 ac 1
Vin platen outn dc 0 ac -1
Iip 0 platep dc 0 ac 0
Iin 0 platen dc 0 ac 0

.control
set num_threads=1

* check the operating point
* Only ports are probed, so the check reads the same on the extraction.
op
let bridge = (v(outa)+v(outb))/2
let cm = (v(outp)+v(outn))/2
echo "bridge common mode $&bridge V, output common mode $&cm V"
if abs(bridge-v(avdd)/2) > 0.1
  echo "error: bridge outputs away from half supply"
  quit 1
end
if abs(cm-v(vio)) > 0.05
  echo "error: output common mode away from VIO"
  quit 1
end

* inject voltage
ac dec 20 10 1g
let vv = v(platep)
let iv = i(vip)

* inject current
alter vip ac = 0
alter vin ac = 0
alter iip ac = 1
alter iin ac = -1
ac dec 20 10 1g

* combine by Tian's method
* The drive is antisymmetric, so the p side carries the differential half circuit.
let t = -1/(1-1/(2*(ac1.iv*v(platep)-ac1.vv*i(vip))+ac1.vv+i(vip)))
let tdb = db(t)
let tph = cph(t)*180/pi

* find the margin
let fc = -1
meas ac fc when tdb=0 fall=1
if fc < 0
  echo "error: no differential unity crossing"
  quit 1
end
let ph = -1000
meas ac ph find tph at=fc
if ph < -999
  echo "error: no differential phase at the crossing"
  quit 1
end
let pm_deg = 180+ph
echo "differential crossing $&fc Hz"
print pm_deg
.endc
.end
