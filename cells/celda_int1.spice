* First integrator with trim DAC
.subckt celda_int1 inp inn outa outb outp outn platep platen vio avdd agnd ibias t0 t1 t2 t3 t4

* stream resistors
* R_in and R_fb are built from one 22.9 k unit, two and six in series, so G = 3.0 is a unit count.
* The unit is 2 um wide: the bridge common mode reaches the virtual grounds through R_fb, and
* a 1 um unit's width mismatch let it through at 54 dB under mismatch (Ripple rejection under mismatch).
XRIN1 inp in1 agnd rppd w=2u l=177.02u          ; 2 units, 45.8 k
XRIN2 in1 vgn agnd rppd w=2u l=177.02u
XRIN3 inn in3 agnd rppd w=2u l=177.02u
XRIN4 in3 vgp agnd rppd w=2u l=177.02u

* bridge feedback resistors
XRFA1 outb fa1 agnd rppd w=2u l=177.02u         ; 6 units, 137.5 k
XRFA2 fa1 fa2 agnd rppd w=2u l=177.02u
XRFA3 fa2 fa3 agnd rppd w=2u l=177.02u
XRFA4 fa3 fa4 agnd rppd w=2u l=177.02u
XRFA5 fa4 fa5 agnd rppd w=2u l=177.02u
XRFA6 fa5 vgn agnd rppd w=2u l=177.02u
XRFB1 outa fb1 agnd rppd w=2u l=177.02u
XRFB2 fb1 fb2 agnd rppd w=2u l=177.02u
XRFB3 fb2 fb3 agnd rppd w=2u l=177.02u
XRFB4 fb3 fb4 agnd rppd w=2u l=177.02u
XRFB5 fb4 fb5 agnd rppd w=2u l=177.02u
XRFB6 fb5 vgp agnd rppd w=2u l=177.02u

* integrating capacitors
XCP vgn platep cap_cmim w=99.95u l=99.95u       ; 15 pF keeps the OTA out of slewing, top plate joined to outp by the level above
XCN vgp platen cap_cmim w=99.95u l=99.95u

* offset trim
Xtrim vgp vgn vio avdd agnd t0 t1 t2 t3 t4 celda_trim_dac

* amplifier
Xota vgp vgn outp outn vio avdd agnd ibias celda_ota

.ends
