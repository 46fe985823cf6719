Deck builder case
.include cells/celda_ota.spice
.include cells/celda_int2.spice
Vdd avdd 0 {vdd}
.end
