* Battery and stream rail

* battery with optional ripple
Vbattery battery 0 dc {vdd} sin({vdd} {ripple} {ripple_hz})

* stream rail
Vvio vio_source 0 {vio}
