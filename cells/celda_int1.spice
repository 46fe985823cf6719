* First integrator with trim DAC
.subckt celda_int1 inp inn outa outb outp outn platep platen vio avdd agnd ibias t0 t1 t2 t3 t4

* stream resistors
* R_in and R_fb are built from one 22.9 k unit, two and six in series, so G = 3.0 is a unit count.
XRIN1 inp in1 agnd rppd w=1u l=88.9u            ; 2 units, 45.8 k
XRIN2 in1 vgn agnd rppd w=1u l=88.9u
XRIN3 inn in3 agnd rppd w=1u l=88.9u
XRIN4 in3 vgp agnd rppd w=1u l=88.9u

* bridge feedback resistors
XRFA1 outb fa1 agnd rppd w=1u l=88.9u           ; 6 units, 137.5 k
XRFA2 fa1 fa2 agnd rppd w=1u l=88.9u
XRFA3 fa2 fa3 agnd rppd w=1u l=88.9u
XRFA4 fa3 fa4 agnd rppd w=1u l=88.9u
XRFA5 fa4 fa5 agnd rppd w=1u l=88.9u
XRFA6 fa5 vgn agnd rppd w=1u l=88.9u
XRFB1 outa fb1 agnd rppd w=1u l=88.9u
XRFB2 fb1 fb2 agnd rppd w=1u l=88.9u
XRFB3 fb2 fb3 agnd rppd w=1u l=88.9u
XRFB4 fb3 fb4 agnd rppd w=1u l=88.9u
XRFB5 fb4 fb5 agnd rppd w=1u l=88.9u
XRFB6 fb5 vgp agnd rppd w=1u l=88.9u

* integrating capacitors
XCP vgn platep cap_cmim w=57.7u l=57.7u         ; 5 pF, top plate joined to outp by the level above
XCN vgp platen cap_cmim w=57.7u l=57.7u

* offset trim
Xtrim vgp vgn vio avdd agnd t0 t1 t2 t3 t4 celda_trim_dac

* amplifier
Xota vgp vgn outp outn vio avdd agnd ibias celda_ota

.ends
