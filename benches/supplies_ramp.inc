* Battery and stream rail rising from zero

* ramp both rails in 0.5 us
* Every node starts at zero with the rails, so the powered-down operating point needs no help.
Vbattery battery 0 dc 0 pwl(0 0 0.5u {vdd})
Vvio vio_source 0 dc 0 pwl(0 0 0.5u {vio})
