Comparator hysteresis and delay, for the model's parameters

* supplies
Vdd avdd 0 {vdd}
Vdrv pvdd 0 {vdd}
Iref ibias 0 10u
Ven ens 0 {vio}
Ren ens en 1k

* differential input around the int3 common mode, behind the int3 output resistance
* The triangle spans +-0.1 V differential in 12.5 us, 35 mV past the widest trip point
* (ss_hot). It is 1.3 times as steep as in the comparator testbench and four times
* shorter. The input moves about 0.24 mV within a 15 ns delay, which widens the
* hysteresis read by about 0.5 mV.
Vcm cm 0 {vio}
Vpos inp_s cm PWL(0 -0.05 1u -0.05 13.5u 0.05 26u -0.05)
Vneg cm inn_s PWL(0 -0.05 1u -0.05 13.5u 0.05 26u -0.05)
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
save v(inp) v(inn) v(outp) v(outn) v(avdd) i(Vdd)

* sweep a triangle across both trip points
* The 2 ns ceiling is the whole loop's. With 10 ns the comparator testbench stopped at
* typical transistors and bcs passives with "timestep too small" at its second regeneration.
set num_threads=1
echo "comparator: triangle"
tran 10n 26u 0 2n
if time[length(time) - 1] < 25.9e-6
  echo "comparator: triangle run stopped early"
  quit 1
end
let half = v(avdd)[0] / 2
set half_supply = "$&half"
let low_level = 0.05 * v(avdd)[0]
let high_level = 0.95 * v(avdd)[0]

* count the edges of each output, one per direction
let outp_rises = -1
let outp_falls = -1
let outn_rises = -1
let outn_falls = -1
let points = length(time)
let outp_above = v(outp) gt half
let outn_above = v(outn) gt half
let outp_change = outp_above[1,points-1] - outp_above[0,points-2]
let outn_change = outn_above[1,points-1] - outn_above[0,points-2]
let outp_rises = mean(outp_change gt 0) * (points - 1)
let outp_falls = mean(outp_change lt 0) * (points - 1)
let outn_rises = mean(outn_change gt 0) * (points - 1)
let outn_falls = mean(outn_change lt 0) * (points - 1)
if (abs(outp_rises - 1) > 0.5) or (abs(outp_falls - 1) > 0.5) or (abs(outn_rises - 1) > 0.5) or (abs(outn_falls - 1) > 0.5)
  echo "comparator: $&outp_rises and $&outp_falls edges on outp, $&outn_rises and $&outn_falls on outn, one each expected"
  quit 1
end

* check both outputs reach the rails in each state
let outp_low = 1e3
let outp_high = -1e3
let outn_low = 1e3
let outn_high = -1e3
meas tran outp_low max v(outp) from=0 to=1u
meas tran outp_high min v(outp) from=13u to=14u
meas tran outn_high min v(outn) from=0 to=1u
meas tran outn_low max v(outn) from=13u to=14u
if (outp_low > low_level) or (outn_low > low_level) or (outp_high < high_level) or (outn_high < high_level)
  echo "comparator: outputs do not reach the rails"
  quit 1
end

* read the trip points at the comparator pins
let tup = -1
let tdn = -1
meas tran tup when v(outp)=$half_supply rise=1
meas tran tdn when v(outp)=$half_supply fall=1
if (tup < 1e-6) or (tdn < tup)
  echo "comparator: trip points not found"
  quit 1
end
let vdiff = v(inp) - v(inn)
let vup_found = 1e3
let vdn_found = 1e3
meas tran vup_found find vdiff at=$&tup
meas tran vdn_found find vdiff at=$&tdn
if (abs(vup_found) > 0.3) or (abs(vdn_found) > 0.3)
  echo "comparator: trip voltages not read"
  quit 1
end
let hysteresis_mv = (vup_found - vdn_found) * 1000
let offset_mv = (vup_found + vdn_found) * 500
print hysteresis_mv
print offset_mv
echo "comparator: trip points $&vup_found V and $&vdn_found V"

* step 20 mV past each trip point from well beyond the other one
* Each state lasts 0.4 us, against 1 us in the comparator testbench, which moved the
* delay at tt by 0.04 ns.
echo "comparator: steps"
let step_up = vup_found / 2 + 0.01
let step_dn = vdn_found / 2 - 0.01
set step_up = "$&step_up"
set step_dn = "$&step_dn"
reset
alter @Vpos[pwl] = [ 0 -0.15 0.4u -0.15 0.401u $step_up 0.8u $step_up 0.801u 0.15 1.2u 0.15 1.201u $step_dn 1.6u $step_dn ]
alter @Vneg[pwl] = [ 0 -0.15 0.4u -0.15 0.401u $step_up 0.8u $step_up 0.801u 0.15 1.2u 0.15 1.201u $step_dn 1.6u $step_dn ]
tran 0.5n 1.6u
if time[length(time) - 1] < 1.59e-6
  echo "comparator: step run stopped early"
  quit 1
end

* count the edges again, so a ringing output fails
let half = v(avdd)[0] / 2
let outp_edges = -1
let outn_edges = -1
let points = length(time)
let outp_above = v(outp) gt half
let outn_above = v(outn) gt half
let outp_change = outp_above[1,points-1] - outp_above[0,points-2]
let outn_change = outn_above[1,points-1] - outn_above[0,points-2]
let outp_edges = mean(abs(outp_change)) * (points - 1)
let outn_edges = mean(abs(outn_change)) * (points - 1)
if (abs(outp_edges - 2) > 0.5) or (abs(outn_edges - 2) > 0.5)
  echo "comparator: $&outp_edges edges on outp and $&outn_edges on outn in the step run, two each expected"
  quit 1
end

* time each edge from the middle of its input step
let tpr = -1
let tnf = -1
let tpf = -1
let tnr = -1
meas tran tpr when v(outp)=$half_supply rise=1 from=0.4u
meas tran tnf when v(outn)=$half_supply fall=1 from=0.4u
meas tran tpf when v(outp)=$half_supply fall=1 from=1.2u
meas tran tnr when v(outn)=$half_supply rise=1 from=1.2u
if (tpr < 0.4e-6) or (tnf < 0.4e-6) or (tpf < 1.2e-6) or (tnr < 1.2e-6) or (tpr > 0.8e-6) or (tnf > 0.8e-6)
  echo "comparator: an output did not switch on its step"
  quit 1
end
let delay_rise = max(tpr, tnf) - 0.4005e-6
let delay_fall = max(tpf, tnr) - 1.2005e-6
let delay_ns = max(delay_rise, delay_fall) * 1e9
print delay_ns

.endc
.end
