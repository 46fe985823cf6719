* First integrator with trim DAC
.subckt celda_int1 inp inn outa outb outp outn platep platen vio avdd agnd ibias t0 t1 t2 t3 t4 hold holdb

* stream resistors
* R_in and R_fb are built from one 22.9 k unit, two and six in series, so G = 3.0 is a unit count.
* The bridge common mode reaches the virtual grounds through mismatched R_fb strings (Ripple
* rejection under mismatch), so each unit is two 4 um segments in series, four times the area of
* the earlier 2 um unit. Two segments keep the drawn resistor row as low as before.
XRINP1a inp in1 agnd rppd w=4u l=176.5u         ; 2 units of two segments, 45.8 k, heads included
XRINP1b in1 in2 agnd rppd w=4u l=176.5u
XRINP2a in2 in3 agnd rppd w=4u l=176.5u
XRINP2b in3 vgn agnd rppd w=4u l=176.5u
XRINN1a inn ip1 agnd rppd w=4u l=176.5u
XRINN1b ip1 ip2 agnd rppd w=4u l=176.5u
XRINN2a ip2 ip3 agnd rppd w=4u l=176.5u
XRINN2b ip3 vgp agnd rppd w=4u l=176.5u

* bridge feedback resistors
XRFA1a outb fa1 agnd rppd w=4u l=176.5u         ; 6 units, 137.5 k
XRFA1b fa1 fa2 agnd rppd w=4u l=176.5u
XRFA2a fa2 fa3 agnd rppd w=4u l=176.5u
XRFA2b fa3 fa4 agnd rppd w=4u l=176.5u
XRFA3a fa4 fa5 agnd rppd w=4u l=176.5u
XRFA3b fa5 fa6 agnd rppd w=4u l=176.5u
XRFA4a fa6 fa7 agnd rppd w=4u l=176.5u
XRFA4b fa7 fa8 agnd rppd w=4u l=176.5u
XRFA5a fa8 fa9 agnd rppd w=4u l=176.5u
XRFA5b fa9 fa10 agnd rppd w=4u l=176.5u
XRFA6a fa10 fa11 agnd rppd w=4u l=176.5u
XRFA6b fa11 vgn agnd rppd w=4u l=176.5u
XRFB1a outa fb1 agnd rppd w=4u l=176.5u
XRFB1b fb1 fb2 agnd rppd w=4u l=176.5u
XRFB2a fb2 fb3 agnd rppd w=4u l=176.5u
XRFB2b fb3 fb4 agnd rppd w=4u l=176.5u
XRFB3a fb4 fb5 agnd rppd w=4u l=176.5u
XRFB3b fb5 fb6 agnd rppd w=4u l=176.5u
XRFB4a fb6 fb7 agnd rppd w=4u l=176.5u
XRFB4b fb7 fb8 agnd rppd w=4u l=176.5u
XRFB5a fb8 fb9 agnd rppd w=4u l=176.5u
XRFB5b fb9 fb10 agnd rppd w=4u l=176.5u
XRFB6a fb10 fb11 agnd rppd w=4u l=176.5u
XRFB6b fb11 vgp agnd rppd w=4u l=176.5u

* integrating capacitors
* C1 is 18 pF, not 15, because the larger R_fb units delay the bridge's feedback by about 21 ns
* and int1 ramps that much longer before each bridge edge. Int2's input resistors are scaled by
* 15/18 to keep the loop's transfer.
XCP vgn platep cap_cmim w=109.49u l=109.49u     ; 18 pF keeps the OTA out of slewing, top plate joined to outp by the level above
XCN vgp platen cap_cmim w=109.49u l=109.49u

* hold switches
* While muted, each virtual ground is tied to its capacitor's plate, so the OTA follows with zero
* differential output at VIO and C1 starts empty at release.
XSNP vgn hold platep agnd sg13_hv_nmos w=20u l=0.6u ng=4    ; about 290 ohm at ss_hot, 26 uA of stream gives under 10 mV held
XSPP vgn holdb platep avdd sg13_hv_pmos w=10u l=0.5u ng=2   ; conducts only above about 1.8 V, where the NMOS runs out of drive
XSNN vgp hold platen agnd sg13_hv_nmos w=20u l=0.6u ng=4
XSPN vgp holdb platen avdd sg13_hv_pmos w=10u l=0.5u ng=2

* offset trim
Xtrim vgp vgn vio avdd agnd t0 t1 t2 t3 t4 celda_trim_dac

* amplifier
Xota vgp vgn outp outn vio avdd agnd ibias celda_ota

.ends
