* Fully differential two-stage OTA
.subckt celda_ota inp inn outp outn vcm avdd agnd ibias

* bias reference
XMB ibias ibias avdd avdd sg13_hv_pmos w=20u l=2u ng=2      ; 10 uA unit at about 0.9 V source-gate, long L for mirror accuracy

* input stage
XMT tail ibias avdd avdd sg13_hv_pmos w=60u l=2u ng=6       ; 30 uA tail, three units
XM1 x1n inp tail tail sg13_hv_pmos w=60u l=1u ng=6          ; wide pair near weak inversion for gm at 15 uA
XM2 x1p inn tail tail sg13_hv_pmos w=60u l=1u ng=6
XM3 x1n cmc agnd agnd sg13_hv_nmos w=12u l=2u ng=2          ; 1.5 times the CMFB diode, long L for first-stage gain
XM4 x1p cmc agnd agnd sg13_hv_nmos w=12u l=2u ng=2

* output stage
XM5 outp x1n agnd agnd sg13_hv_nmos w=30u l=1u ng=6         ; 80 uA, kept narrow so its gate does not pull the nulling pole down
XM6 outn x1p agnd agnd sg13_hv_nmos w=30u l=1u ng=6
XM7 outp ibias avdd avdd sg13_hv_pmos w=160u l=2u ng=16     ; eight units, sources 1.5 times int1's edge demand at ss_cold
XM8 outn ibias avdd avdd sg13_hv_pmos w=160u l=2u ng=16

* Miller compensation
XCCP x1n ccp cap_cmim w=20u l=20u                           ; 0.6 pF keeps GBW above 30 MHz at ss_hot
XRZP ccp outp agnd rppd w=1u l=30u                          ; 7.5 k puts the zero near the int2 and int3 crossover for lead
XCCN x1p ccn cap_cmim w=20u l=20u
XRZN ccn outn agnd rppd w=1u l=30u

* output common-mode sense
XRS1 outp s1 agnd rppd w=1u l=190u                          ; 4 x 50 k per side, light load on the output
XRS2 s1 s2 agnd rppd w=1u l=190u
XRS3 s2 s3 agnd rppd w=1u l=190u
XRS4 s3 vcs agnd rppd w=1u l=190u
XRS5 outn s5 agnd rppd w=1u l=190u
XRS6 s5 s6 agnd rppd w=1u l=190u
XRS7 s6 s7 agnd rppd w=1u l=190u
XRS8 s7 vcs agnd rppd w=1u l=190u
XCSP outp vcs cap_cmim w=12u l=12u                          ; 0.2 pF bypass cancels the sense pole
XCSN outn vcs cap_cmim w=12u l=12u

* common-mode feedback amplifier
XMT2 tcm ibias avdd avdd sg13_hv_pmos w=40u l=2u ng=4       ; 20 uA, two units
XM9 cmc vcs tcm tcm sg13_hv_pmos w=20u l=1u ng=2            ; sense side drives the load gates, so a high output CM lowers cmc
XM10 dref vcm tcm tcm sg13_hv_pmos w=20u l=1u ng=2
XM11 cmc cmc agnd agnd sg13_hv_nmos w=8u l=2u
XM12 dref dref agnd agnd sg13_hv_nmos w=8u l=2u

.ends
