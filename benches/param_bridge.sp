Bridge leg on-resistance of each switch, for the model's parameters
* supply and gates at the rails
Vdd pvdd 0 {vdd}
Vgnd pgnd 0 0
Vgpa gpa 0 0
Vgna gna 0 0
Vgpb gpb 0 {vdd}
Vgnb gnb 0 {vdd}

* 100 mA through leg A up and leg B down, returned through the load
Iload outa outb 100m
Xdut gpa gna gpb gnb outa outb pvdd pgnd celda_hbridge

.control
set num_threads=1
op
let ron_p_ohm = (v(pvdd) - v(outa)) / 0.1
let ron_n_ohm = (v(outb) - v(pgnd)) / 0.1
print ron_p_ohm ron_n_ohm
.endc
.end
