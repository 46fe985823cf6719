* Integrator 2 with series-RC zero
.subckt celda_int2 inp inn outp outn platep platen vio avdd agnd ibias hold holdb

* input resistors
* The loop's transfer sets only the product R_in2 C2 R_in3 C3. Int2's share of the gain is kept
* small, so its networks stay near 0.6 V at the largest normal swing, clear of the clamps.
XRA1 inp a1 agnd rppd w=1u l=62.07u                 ; 3 x 16.02 k = 48.05 k
XRA2 a1 a2 agnd rppd w=1u l=62.07u
XRA3 a2 vgn agnd rppd w=1u l=62.07u
XRB1 inn b1 agnd rppd w=1u l=62.07u
XRB2 b1 b2 agnd rppd w=1u l=62.07u
XRB3 b2 vgp agnd rppd w=1u l=62.07u

* integrating networks
XCP vgn zp cap_cmim w=182.5u l=182.5u              ; 50 pF
XRZP zp platep agnd rppd w=1u l=224.2u               ; 58 k, zero at 55 kHz, joined to outp by the level above
XCN vgp zn cap_cmim w=182.5u l=182.5u
XRZN zn platen agnd rppd w=1u l=224.2u

* output clamps
XD1 outp outp vgn agnd sg13_hv_nmos w=1u l=1u      ; holds overload near 1 V across the network, and passes about 1 nA at the 0.6 V of its largest normal swing (ff, 85 C, 3.0 V)
XD2 vgn vgn outp agnd sg13_hv_nmos w=1u l=1u
XD3 outn outn vgp agnd sg13_hv_nmos w=1u l=1u
XD4 vgp vgp outn agnd sg13_hv_nmos w=1u l=1u

* hold switches
* Each switch spans the capacitor and its zero resistor, so the network discharges through
* the 58 k with a 2.9 us time constant once hold is asserted.
XSNP vgn hold outp agnd sg13_hv_nmos w=4u l=0.6u     ; carries int1's held output over the input resistors, well under 1 uA
XSPP vgn holdb outp avdd sg13_hv_pmos w=4u l=0.5u    ; conducts at the top of the swing, where the NMOS gate drive falls
XSNN vgp hold outn agnd sg13_hv_nmos w=4u l=0.6u
XSPN vgp holdb outn avdd sg13_hv_pmos w=4u l=0.5u

* amplifier
Xota vgp vgn outp outn vio avdd agnd ibias celda_ota

* wire loads
* The OTA's inner nodes get no estimate here, because celda_ota is drawn inside int1 and carries none.
XC1 vgp agnd cparasitic c=20f
XC2 vgn agnd cparasitic c=20f
XC3 outp agnd cparasitic c=30f
XC4 outn agnd cparasitic c=30f
.ends
