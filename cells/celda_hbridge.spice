* CELDA H-bridge
.subckt celda_hbridge gpa gna gpb gnb outa outb pvdd pgnd
* Each switch is eight repeated instances of 20 um fingers. One PSP instance with ng of 320 or more
* loses its body-diode clamp and stops the transient when the inductor commutates in the dead time.

* leg A high side
XMPA1 outa gpa pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76   ; 12 mm in all, 0.50 ohm at tt, 0.75 ohm at ss_hot
XMPA2 outa gpa pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPA3 outa gpa pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPA4 outa gpa pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPA5 outa gpa pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPA6 outa gpa pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPA7 outa gpa pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPA8 outa gpa pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76

* leg A low side
XMNA1 outa gna pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40    ; 6.4 mm in all, 0.29 ohm at tt, 0.41 ohm at ss_hot
XMNA2 outa gna pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNA3 outa gna pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNA4 outa gna pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNA5 outa gna pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNA6 outa gna pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNA7 outa gna pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNA8 outa gna pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40

* leg B high side
XMPB1 outb gpb pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76   ; 12 mm in all, 0.50 ohm at tt, 0.75 ohm at ss_hot
XMPB2 outb gpb pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPB3 outb gpb pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPB4 outb gpb pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPB5 outb gpb pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPB6 outb gpb pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPB7 outb gpb pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76
XMPB8 outb gpb pvdd pvdd sg13_hv_pmos w=1520u l=0.5u ng=76

* leg B low side
XMNB1 outb gnb pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40    ; 6.4 mm in all, 0.29 ohm at tt, 0.41 ohm at ss_hot
XMNB2 outb gnb pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNB3 outb gnb pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNB4 outb gnb pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNB5 outb gnb pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNB6 outb gnb pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNB7 outb gnb pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40
XMNB8 outb gnb pgnd pgnd sg13_hv_nmos w=800u l=0.6u ng=40

* wire loads
XC1 outa pgnd cparasitic c=200f
XC2 outb pgnd cparasitic c=200f
XC3 gpa pgnd cparasitic c=50f
XC4 gna pgnd cparasitic c=50f
XC5 gpb pgnd cparasitic c=50f
XC6 gnb pgnd cparasitic c=50f
.ends
