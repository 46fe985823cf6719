* CELDA H-bridge
.subckt celda_hbridge gpa gna gpb gnb outa outb pvdd pgnd
* Each switch is two repeated instances of 20 um fingers. One PSP instance with ng of 320 or more
* loses its body-diode clamp and stops the transient when the inductor commutates in the dead time,
* and eight instances of 76 fingers stopped the bridge alone on the board's decoupling in five of ten runs
* at a 20 ns maximum step, where two instances stopped in none.

* leg A high side
XMPA1 outa gpa pvdd pvdd sg13_hv_pmos w=6080u l=0.5u ng=304   ; 12 mm in all, 0.50 ohm at tt, 0.75 ohm at ss_hot
XMPA2 outa gpa pvdd pvdd sg13_hv_pmos w=6080u l=0.5u ng=304

* leg A low side
XMNA1 outa gna pgnd pgnd sg13_hv_nmos w=3200u l=0.6u ng=160    ; 6.4 mm in all, 0.29 ohm at tt, 0.41 ohm at ss_hot
XMNA2 outa gna pgnd pgnd sg13_hv_nmos w=3200u l=0.6u ng=160

* leg B high side
XMPB1 outb gpb pvdd pvdd sg13_hv_pmos w=6080u l=0.5u ng=304   ; 12 mm in all, 0.50 ohm at tt, 0.75 ohm at ss_hot
XMPB2 outb gpb pvdd pvdd sg13_hv_pmos w=6080u l=0.5u ng=304

* leg B low side
XMNB1 outb gnb pgnd pgnd sg13_hv_nmos w=3200u l=0.6u ng=160    ; 6.4 mm in all, 0.29 ohm at tt, 0.41 ohm at ss_hot
XMNB2 outb gnb pgnd pgnd sg13_hv_nmos w=3200u l=0.6u ng=160

* rail clamps, leg A
* Each output carries six Schottky arrays of 10 by 10 units to each rail. The kit's MOS junctions
* linearise above 2.45 mA per instance, so without the arrays the dead-time current flows through
* the off switch's channel in reverse and drives the output up to 1.8 V past the rail.
* The six arrays of each clamp are one instance with m=6: the kit's Schottky has no mismatch
* draw, so six copies in parallel are the same circuit, and the whole loop evaluates four
* clamp instances in place of 24 (Whole-loop cost note).
XDAH outa pvdd pgnd schottky_nbl1 Nx=10 Ny=10 m=6
XDAL pgnd outa pgnd schottky_nbl1 Nx=10 Ny=10 m=6

* rail clamps, leg B
XDBH outb pvdd pgnd schottky_nbl1 Nx=10 Ny=10 m=6
XDBL pgnd outb pgnd schottky_nbl1 Nx=10 Ny=10 m=6

* wire loads
XC1 outa pgnd cparasitic c=200f
XC2 outb pgnd cparasitic c=200f
XC3 gpa pgnd cparasitic c=50f
XC4 gna pgnd cparasitic c=50f
XC5 gpb pgnd cparasitic c=50f
XC6 gnb pgnd cparasitic c=50f
.ends
