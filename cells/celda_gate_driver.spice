* CELDA gate driver, one leg
.subckt celda_gate_driver in en gp gn pvdd pgnd
* enable level shift
XMEN enx en pgnd pgnd sg13_hv_nmos w=2u l=0.6u              ; 1.2 V gate overdrives the load at ss_cold
XMEL enx pgnd pvdd pvdd sg13_hv_pmos w=0.3u l=20u           ; about 2 uA static while enabled
XMEHP enh enx pvdd pvdd sg13_hv_pmos w=2u l=0.5u
XMEHN enh enx pgnd pgnd sg13_hv_nmos w=1u l=0.6u

* gate the input with the enable
XMNAP1 inb in pvdd pvdd sg13_hv_pmos w=4u l=0.5u
XMNAP2 inb enh pvdd pvdd sg13_hv_pmos w=4u l=0.5u
XMNAN1 inb in nand1 pgnd sg13_hv_nmos w=4u l=0.6u
XMNAN2 nand1 enh pgnd pgnd sg13_hv_nmos w=4u l=0.6u
XMINP ina inb pvdd pvdd sg13_hv_pmos w=4u l=0.5u
XMINN ina inb pgnd pgnd sg13_hv_nmos w=2u l=0.6u

* sense the NMOS gate
XMSNP gnsb gn pvdd pvdd sg13_hv_pmos w=1u l=0.5u            ; weak pull-up puts the trip point near 1 V
XMSNN gnsb gn pgnd pgnd sg13_hv_nmos w=4u l=0.6u
XCSN gnsb pgnd cap_cmim w=9u l=9u                           ; sets most of the dead time with the weak pull-up
XMSBP gns gnsb pvdd pvdd sg13_hv_pmos w=4u l=0.5u
XMSBN gns gnsb pgnd pgnd sg13_hv_nmos w=2u l=0.6u

* sense the PMOS gate
XMSPP gpsb gp pvdd pvdd sg13_hv_pmos w=8u l=0.5u            ; strong pull-up puts the trip point near PVDD - 1 V
XMSPN gpsb gp pgnd pgnd sg13_hv_nmos w=0.5u l=0.6u
XCSP gpsb pgnd cap_cmim w=9u l=9u                           ; sets most of the dead time with the weak pull-down

* PMOS turn-on command, waits for gn low
XMAP1 cmdp inb pa1 pvdd sg13_hv_pmos w=16u l=0.5u
XMAP2 pa1 gns pvdd pvdd sg13_hv_pmos w=16u l=0.5u
XMAN1 cmdp inb pgnd pgnd sg13_hv_nmos w=4u l=0.6u
XMAN2 cmdp gns pgnd pgnd sg13_hv_nmos w=4u l=0.6u

* NMOS turn-on command, waits for gp high
XMBP1 cmdn ina pb1 pvdd sg13_hv_pmos w=16u l=0.5u
XMBP2 pb1 gpsb pvdd pvdd sg13_hv_pmos w=16u l=0.5u
XMBN1 cmdn ina pgnd pgnd sg13_hv_nmos w=4u l=0.6u
XMBN2 cmdn gpsb pgnd pgnd sg13_hv_nmos w=4u l=0.6u

* PMOS gate chain, taper 5
XMP1P gp1 cmdp pvdd pvdd sg13_hv_pmos w=24u l=0.5u
XMP1N gp1 cmdp pgnd pgnd sg13_hv_nmos w=12u l=0.6u
XMP2P gp2 gp1 pvdd pvdd sg13_hv_pmos w=120u l=0.5u ng=6
XMP2N gp2 gp1 pgnd pgnd sg13_hv_nmos w=60u l=0.6u ng=3
XMP3P gp gp2 pvdd pvdd sg13_hv_pmos w=600u l=0.5u ng=30     ; 28 pF bridge gate, edges under 1.5 ns at ss_hot
XMP3N gp gp2 pgnd pgnd sg13_hv_nmos w=300u l=0.6u ng=15

* NMOS gate chain, taper 4 to 5
XMN1P gn1 cmdn pvdd pvdd sg13_hv_pmos w=6u l=0.5u
XMN1N gn1 cmdn pgnd pgnd sg13_hv_nmos w=3u l=0.6u
XMN2P gn2 gn1 pvdd pvdd sg13_hv_pmos w=24u l=0.5u
XMN2N gn2 gn1 pgnd pgnd sg13_hv_nmos w=12u l=0.6u
XMN3P gn3 gn2 pvdd pvdd sg13_hv_pmos w=120u l=0.5u ng=6
XMN3N gn3 gn2 pgnd pgnd sg13_hv_nmos w=60u l=0.6u ng=3
XMN4P gn gn3 pvdd pvdd sg13_hv_pmos w=520u l=0.5u ng=26     ; 18 pF bridge gate, rise under 1.5 ns at ss_hot
XMN4N gn gn3 pgnd pgnd sg13_hv_nmos w=240u l=0.6u ng=12

* wire loads
XC1 inb pgnd cparasitic c=3f
XC2 ina pgnd cparasitic c=3f
XC3 gns pgnd cparasitic c=3f
XC4 gpsb pgnd cparasitic c=3f
XC5 cmdp pgnd cparasitic c=3f
XC6 cmdn pgnd cparasitic c=3f
XC7 gp2 pgnd cparasitic c=10f
XC8 gn3 pgnd cparasitic c=10f
XC9 gp pgnd cparasitic c=30f
XC10 gn pgnd cparasitic c=30f
XC11 in pgnd cparasitic c=5f
XC12 enh pgnd cparasitic c=3f
.ends
