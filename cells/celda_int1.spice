* First integrator with trim DAC
.subckt celda_int1 inp inn outa outb outp outn vio avdd agnd ibias t0 t1 t2 t3 t4

* stream resistors
XRIN1 inp vgn agnd rppd w=1u l=193.25u          ; 50 k
XRIN2 inn vgp agnd rppd w=1u l=193.25u

* bridge feedback resistors
XRFA1 outb fa1 agnd rppd w=1u l=132.79u         ; 4 x 34.375 k = 137.5 k, gain 2.75
XRFA2 fa1 fa2 agnd rppd w=1u l=132.79u
XRFA3 fa2 fa3 agnd rppd w=1u l=132.79u
XRFA4 fa3 vgn agnd rppd w=1u l=132.79u
XRFB1 outa fb1 agnd rppd w=1u l=132.79u
XRFB2 fb1 fb2 agnd rppd w=1u l=132.79u
XRFB3 fb2 fb3 agnd rppd w=1u l=132.79u
XRFB4 fb3 vgp agnd rppd w=1u l=132.79u

* integrating capacitors
XCP vgn outp cap_cmim w=57.7u l=57.7u           ; 5 pF
XCN vgp outn cap_cmim w=57.7u l=57.7u

* offset trim
Xtrim vgp vgn vio avdd agnd t0 t1 t2 t3 t4 celda_trim_dac

* amplifier
Xota vgp vgn outp outn vio avdd agnd ibias celda_ota

* wire loads
XC1 vgp agnd cparasitic c=20f
XC2 vgn agnd cparasitic c=20f
XC3 outp agnd cparasitic c=30f
XC4 outn agnd cparasitic c=30f
.ends
