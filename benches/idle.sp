Idle battery current
.param ripple=0 ripple_hz=10k load_dc=0
.include benches/supplies.inc
.include benches/board.inc
.include benches/start.inc
.include cells/celda_int2.spice
.include cells/celda_int3.spice
.include cells/celda_core.spice

* amplifier, with its two rails sensed apart
Vsense_p supply pvdd 0
Vsense_a supply avdd 0
Xcore pvdd 0 avdd 0 vio inp inn outa outb en en t0 t1 t2 t3 t4 celda_core

* stream at 50% duty
Vstream_p stream_p 0 pulse(0 {vio} 0 0.5n 0.5n 1.2495u 2.5u)
Vstream_n stream_n 0 pulse({vio} 0 0 0.5n 0.5n 1.2495u 2.5u)


.save v(outa) i(Vbattery) i(Vsense_p) i(Vsense_a)
.control
tran 2n 50u 0 2n

* check that the bridge switches
* A failed operating point turns into a transient one that can leave the bridge stuck.
let edge_time = -1
meas tran edge_time when v(outa)=1.5 rise=5 from=25u
if edge_time < 0
  echo "error: the bridge does not switch"
  quit 1
end

* average the currents over ten carrier periods after 25 us of settling
* A 75 us run at tt gave 1.18778 mA over 25 to 50 us and 1.18791 mA over 25 to 75 us
* (Whole-loop cost note). A failed meas keeps its old value, so each starts where its check fails.
let battery_a = 1
let pvdd_a = -1
let avdd_a = -1
meas tran battery_a avg i(Vbattery) from=25u to=50u
if battery_a > 0
  echo "error: battery sinks current"
  quit 1
end
meas tran pvdd_a avg i(Vsense_p) from=25u to=50u
meas tran avdd_a avg i(Vsense_a) from=25u to=50u
if pvdd_a < 0 or avdd_a < 0
  echo "error: a rail current was not measured"
  quit 1
end
let idd_ma = -battery_a * 1e3
let pvdd_ma = pvdd_a * 1e3
let avdd_ma = avdd_a * 1e3
print idd_ma pvdd_ma avdd_ma
.endc
.end
