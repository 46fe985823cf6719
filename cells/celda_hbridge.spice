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
XDAH1 outa pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDAH2 outa pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDAH3 outa pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDAH4 outa pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDAH5 outa pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDAH6 outa pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDAL1 pgnd outa pgnd schottky_nbl1 Nx=10 Ny=10
XDAL2 pgnd outa pgnd schottky_nbl1 Nx=10 Ny=10
XDAL3 pgnd outa pgnd schottky_nbl1 Nx=10 Ny=10
XDAL4 pgnd outa pgnd schottky_nbl1 Nx=10 Ny=10
XDAL5 pgnd outa pgnd schottky_nbl1 Nx=10 Ny=10
XDAL6 pgnd outa pgnd schottky_nbl1 Nx=10 Ny=10

* rail clamps, leg B
XDBH1 outb pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDBH2 outb pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDBH3 outb pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDBH4 outb pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDBH5 outb pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDBH6 outb pvdd pgnd schottky_nbl1 Nx=10 Ny=10
XDBL1 pgnd outb pgnd schottky_nbl1 Nx=10 Ny=10
XDBL2 pgnd outb pgnd schottky_nbl1 Nx=10 Ny=10
XDBL3 pgnd outb pgnd schottky_nbl1 Nx=10 Ny=10
XDBL4 pgnd outb pgnd schottky_nbl1 Nx=10 Ny=10
XDBL5 pgnd outb pgnd schottky_nbl1 Nx=10 Ny=10
XDBL6 pgnd outb pgnd schottky_nbl1 Nx=10 Ny=10

* wire loads
XC1 outa pgnd cparasitic c=200f
XC2 outb pgnd cparasitic c=200f
XC3 gpa pgnd cparasitic c=50f
XC4 gna pgnd cparasitic c=50f
XC5 gpb pgnd cparasitic c=50f
XC6 gnb pgnd cparasitic c=50f
.ends
