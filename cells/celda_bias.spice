* Beta-multiplier bias generator
.subckt celda_bias avdd agnd en ib1 ib2 ib3 ib4 ib5

* PMOS mirror
XMP1 ng pg avdd avdd sg13_hv_pmos w=2u l=4u ng=1        ; long L so both branches match at unequal Vds
XMP2 pg pg avdd avdd sg13_hv_pmos w=2u l=4u ng=1

* NMOS pair and resistor
XMN1 ng ng agnd agnd sg13_hv_nmos w=1u l=4u ng=1        ; unit device, sets the mirror ratio of every output
XMN2 pg ng rs agnd sg13_hv_nmos w=4u l=4u ng=4          ; K = 4 keeps the pair in strong inversion at 2.5 uA
XR1 rs agnd agnd rppd w=1u l=300u b=0                   ; about 78 kOhm for 2.5 uA per branch

* start-up
XMS pg x ng agnd sg13_hv_nmos w=1u l=1u ng=1            ; dumps current from pg into ng while the core is dead
XMSU x enb avdd avdd sg13_hv_pmos w=0.5u l=80u ng=1     ; weak pull-up, about 0.5 uA, loses to XMSD
XMSD x ng agnd agnd sg13_hv_nmos w=2u l=4u ng=2         ; sinks twice the core current once the core runs

* enable level shift
XMEN enb en agnd agnd sg13_hv_nmos w=2u l=1u ng=1       ; driven from 1.2 V, must beat XMEU at ss_cold
XMEU enb agnd avdd avdd sg13_hv_pmos w=0.5u l=100u ng=1 ; weak pull-up, about 0.4 uA while enabled
XMIP enh enb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMIN enh enb agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1

* power-down switches
XMDP pg enh avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMDN ng enb agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1
XMDX x enb agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1

* supply filter on the PMOS gate
XC0 pg avdd cap_cmim w=15u l=15u                        ; about 0.3 pF, keeps pg tied to avdd ripple

* outputs
XMO1 ib1 ng agnd agnd sg13_hv_nmos w=4u l=4u ng=4       ; four times XMN1 for 10 uA
XMO2 ib2 ng agnd agnd sg13_hv_nmos w=4u l=4u ng=4
XMO3 ib3 ng agnd agnd sg13_hv_nmos w=4u l=4u ng=4
XMO4 ib4 ng agnd agnd sg13_hv_nmos w=4u l=4u ng=4
XMO5 ib5 ng agnd agnd sg13_hv_nmos w=4u l=4u ng=4

* wire loads
XC1 pg agnd cparasitic c=5f
XC2 ng agnd cparasitic c=20f
XC3 x agnd cparasitic c=3f
XC4 enb agnd cparasitic c=3f
XC5 enh agnd cparasitic c=3f
XC6 rs agnd cparasitic c=5f
XC7 en agnd cparasitic c=5f
.ends
