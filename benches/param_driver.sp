Gate driver delay and dead time, for the model's parameters
* battery behind its source impedance, with die bypass
Vbat bat 0 {vdd}
Rbat bat pvdd 0.1
Cdie pvdd 0 2n
Ven ens 0 {vio}
Ren ens en 1k

* AVDD-level drive in antiphase, duty 25% for two periods, then 75%
* The dead-time testbench holds 25% for four periods. Two are enough here, and by 11 us
* each leg has risen and fallen with its current both out of it and into it.
Vina1 ina1 0 PULSE(0 {vdd} 0 2n 2n 0.625u 2.5u 2)
Vina2 ina ina1 PULSE(0 {vdd} 5u 2n 2n 1.875u 2.5u)
Rina ina ina_d 200
Vinb1 inb1 0 PULSE({vdd} 0 0 2n 2n 0.625u 2.5u 2)
Vinb2 inb inb1 PULSE(0 {-vdd} 5u 2n 2n 1.875u 2.5u)
Rinb inb inb_d 200

* drivers and bridge
Xdrva ina_d en gpa gna pvdd 0 celda_gate_driver
Xdrvb inb_d en gpb gnb pvdd 0 celda_gate_driver
Xbridge gpa gna gpb gnb outa outb pvdd 0 celda_hbridge

* output filter and receiver
La outa fa 45u
Rla fa capa 0.566
Ca capa 0 351.7n
Lb outb fb 45u
Rlb fb capb 0.566
Cb capb 0 351.7n
Rload capa capb 16

* seed the power gates because the drivers' operating point fails to converge without it
.nodeset v(gpa)={vdd} v(gna)={vdd} v(gpb)=0 v(gnb)=0

.control
set num_threads=1
save v(ina_d) v(inb_d) v(gpa) v(gna) v(gpb) v(gnb) v(pvdd) i(La) i(Lb)
tran 2n 11u

* write the driver inputs and gates
set wr_singlescale
set wr_vecnames
wrdata param_driver.txt v(ina_d) v(inb_d) v(gpa) v(gna) v(gpb) v(gnb) v(pvdd) i(La) i(Lb)
.endc
.end
