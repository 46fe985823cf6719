Comparator delay, hysteresis and current
.param vup=0 vdn=0

* supplies
Vdd avdd 0 {vdd}
Vdrv pvdd 0 {vdd}
Iref ibias 0 10u
Ven ens 0 {vio}
Ren ens en 1k

* differential input around the int3 common mode, behind the int3 output resistance
Vcm cm 0 1.2
Vpos inp_s cm PWL(0 -0.05 1u -0.05 50u 0.05 100u -0.05)
Vneg cm inn_s PWL(0 -0.05 1u -0.05 50u 0.05 100u -0.05)
Rinp inp_s inp 1k
Rinn inn_s inn 1k
Cinp inp 0 0.2p
Cinn inn 0 0.2p

* comparator with a gate driver on each output
Xdut inp inn outp outn avdd 0 ibias celda_comparator
Xdrva outp en gpa gna pvdd 0 celda_gate_driver
Xdrvb outn en gpb gnb pvdd 0 celda_gate_driver
Cgpa gpa 0 28p
Cgna gna 0 18p
Cgpb gpb 0 28p
Cgnb gnb 0 18p

* seed the power gates because the drivers' operating point fails to converge at ss_cold without it
.nodeset v(gpa)={vdd} v(gna)={vdd} v(gpb)=0 v(gnb)=0

.control
save v(outp) v(outn) v(avdd) i(Vdd)

* find both trip points on a slow triangle
tran 10n 100u
let half = v(avdd)[0] / 2
set half_supply = "$&half"
meas tran tup when v(outp)=$half_supply rise=1
meas tran tdn when v(outp)=$half_supply fall=1
if (tup < 1e-6) or (tdn < tup)
  echo "comparator: trip points not found"
  quit 1
end
let vup_found = 2 * (-0.05 + 0.1 * (tup - 1e-6) / 49e-6)
let vdn_found = 2 * (0.05 - 0.1 * (tdn - 50e-6) / 50e-6)
let hysteresis_mv = (vup_found - vdn_found) * 1000
let offset_mv = (vup_found + vdn_found) * 500
print hysteresis_mv
echo "offset $&offset_mv mV"
echo "trip points $&vup_found V and $&vdn_found V"

* step 20 mV past each trip point
let step_up = vup_found / 2 + 0.01
let step_dn = vdn_found / 2 - 0.01
set step_up = "$&step_up"
set step_dn = "$&step_dn"
reset
alter @Vpos[pwl] = [ 0 -0.05 1u -0.05 1.001u $step_up 2u $step_up 2.001u 0.05 3u 0.05 3.001u $step_dn 4u $step_dn ]
alter @Vneg[pwl] = [ 0 -0.05 1u -0.05 1.001u $step_up 2u $step_up 2.001u 0.05 3u 0.05 3.001u $step_dn 4u $step_dn ]
tran 0.5n 4u
meas tran tpr when v(outp)=$half_supply rise=1 from=1u
meas tran tnf when v(outn)=$half_supply fall=1 from=1u
meas tran tpf when v(outp)=$half_supply fall=1 from=3u
meas tran tnr when v(outn)=$half_supply rise=1 from=3u
if (tpr < 1e-6) or (tnf < 1e-6) or (tpf < 3e-6) or (tnr < 3e-6)
  echo "comparator: an output did not switch"
  quit 1
end
let delay_rise = max(tpr, tnf) - 1.0005e-6
let delay_fall = max(tpf, tnr) - 3.0005e-6
let delay_ns = max(delay_rise, delay_fall) * 1e9
print delay_ns

* average current in both states
meas tran idd avg i(Vdd) from=0.5u to=4u
let idd_ua = -idd * 1e6
print idd_ua
.endc
.end
