* CELDA loop comparator
.subckt celda_comparator inp inn outp outn avdd agnd ibias
* bias reference and tail
XMB ibias ibias avdd avdd sg13_hv_pmos w=4u l=2u            ; long L keeps the 4:1 tail ratio over supply
XMT1 tail ibias avdd avdd sg13_hv_pmos w=4u l=2u            ; 40 uA sets the load overdrive that scales the hysteresis
XMT2 tail ibias avdd avdd sg13_hv_pmos w=4u l=2u
XMT3 tail ibias avdd avdd sg13_hv_pmos w=4u l=2u
XMT4 tail ibias avdd avdd sg13_hv_pmos w=4u l=2u

* input pair
XM1 da inp tail avdd sg13_hv_pmos w=18u l=0.5u ng=3         ; wide for gm at 20 uA per side
XM2 db inn tail avdd sg13_hv_pmos w=18u l=0.5u ng=3

* diode and cross-coupled loads
XMDA da da agnd agnd sg13_hv_nmos w=3u l=1u                 ; 1 um holds the cross ratio against the drain swing
XMDB db db agnd agnd sg13_hv_nmos w=3u l=1u
XMXA da db agnd agnd sg13_hv_nmos w=5.7u l=1u               ; 1.9 times the diode for 97 mV of hysteresis at ff_cold
XMXB db da agnd agnd sg13_hv_nmos w=5.7u l=1u

* current-mirror output stage
XM6 dc da agnd agnd sg13_hv_nmos w=3u l=1u                  ; copies the diode current one to one
XM7 dd db agnd agnd sg13_hv_nmos w=3u l=1u
XM8 dc dc avdd avdd sg13_hv_pmos w=6u l=0.5u
XM9 dd dc avdd avdd sg13_hv_pmos w=6u l=0.5u

* buffer to the rail
XMI1P e dd avdd avdd sg13_hv_pmos w=1u l=0.5u               ; small, since dd slews on the mirror current
XMI1N e dd agnd agnd sg13_hv_nmos w=0.5u l=0.6u
XMI2P f e avdd avdd sg13_hv_pmos w=2u l=0.5u
XMI2N f e agnd agnd sg13_hv_nmos w=1u l=0.6u
XMI3P outp f avdd avdd sg13_hv_pmos w=6u l=0.5u
XMI3N outp f agnd agnd sg13_hv_nmos w=3u l=0.6u
XMI4P outn e avdd avdd sg13_hv_pmos w=6u l=0.5u
XMI4N outn e agnd agnd sg13_hv_nmos w=3u l=0.6u

* wire loads
XC1 tail agnd cparasitic c=5f
XC8 ibias agnd cparasitic c=20f
XC2 da agnd cparasitic c=3f
XC3 db agnd cparasitic c=3f
XC4 dc agnd cparasitic c=3f
XC5 dd agnd cparasitic c=3f

* regeneration capacitors
* Each latch and mirror node carries 20 fF of cmim, so the latch regenerates over several
* time steps. With 3 fF alone it flipped inside one step and the Newton iterate ran away.
XCRA da agnd cap_cmim w=3.6u l=3.6u                         ; 20 fF
XCRB db agnd cap_cmim w=3.6u l=3.6u
XCRC dc agnd cap_cmim w=3.6u l=3.6u
XCRD dd agnd cap_cmim w=3.6u l=3.6u
XC6 outp agnd cparasitic c=10f
XC7 outn agnd cparasitic c=10f
.ends
