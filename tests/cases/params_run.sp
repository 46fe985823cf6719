* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=3.3
.param vio=1.2
.include cells.spice
.param ripple=0.1 ripple_hz=10k duty=0.65
Vbat bat 0 {vdd}
.param vdd=3.3
.param vio=1.2
