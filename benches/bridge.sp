Bridge leg on-resistance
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
op
let ron_p = (v(pvdd) - v(outa)) / 0.1
let ron_n = v(outb) / 0.1
let ron_ohm = ron_p + ron_n
print ron_ohm
.endc
.end
