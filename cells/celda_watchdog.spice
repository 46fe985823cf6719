* CELDA stream watchdog
.subckt celda_watchdog inp inn arm enable hold holdb vio avdd agnd
* Each line has one RC timer per level, charged while the line holds that level and reset while
* it holds the other, so a line with no edge for 0.61 RC leaves one timer above its detector.

* buffer INP
XMIP1 inp_b inp agnd agnd sg13_lv_nmos w=0.5u l=0.13u
XMIP2 inp_b inp vio vio sg13_lv_pmos w=1u l=0.13u
XMIP3 inp_d inp_b agnd agnd sg13_lv_nmos w=1u l=0.13u
XMIP4 inp_d inp_b vio vio sg13_lv_pmos w=2u l=0.13u

* time INP high
XRPH1 inp_d inp_high1 agnd rppd w=0.5u l=636u b=0        ; 1.31 MOhm with the 8 pF below, RC = 10.5 us at tt
XRPH2 inp_high1 inp_high2 agnd rppd w=0.5u l=636u b=0
XRPH3 inp_high2 inp_high3 agnd rppd w=0.5u l=636u b=0
XRPH4 inp_high3 timer_inp_high agnd rppd w=0.5u l=636u b=0
XCPH timer_inp_high agnd cap_cmim w=73u l=73u           ; 8 pF
XMPH timer_inp_high inp_b agnd agnd sg13_lv_nmos w=4u l=0.13u   ; empties 8 pF inside the 50 ns state at 2% and 98% duty
XMPHN live_inp_high timer_inp_high agnd agnd sg13_lv_nmos w=0.5u l=2u   ; long L holds the threshold within 3% over corners
XMPHP live_inp_high timer_inp_high vio vio sg13_lv_pmos w=2u l=2u

* time INP low
XRPL1 inp_b inp_low1 agnd rppd w=0.5u l=636u b=0
XRPL2 inp_low1 inp_low2 agnd rppd w=0.5u l=636u b=0
XRPL3 inp_low2 inp_low3 agnd rppd w=0.5u l=636u b=0
XRPL4 inp_low3 timer_inp_low agnd rppd w=0.5u l=636u b=0
XCPL timer_inp_low agnd cap_cmim w=73u l=73u
XMPL timer_inp_low inp_d agnd agnd sg13_lv_nmos w=4u l=0.13u
XMPLN live_inp_low timer_inp_low agnd agnd sg13_lv_nmos w=0.5u l=2u
XMPLP live_inp_low timer_inp_low vio vio sg13_lv_pmos w=2u l=2u

* buffer INN
XMIN1 inn_b inn agnd agnd sg13_lv_nmos w=0.5u l=0.13u
XMIN2 inn_b inn vio vio sg13_lv_pmos w=1u l=0.13u
XMIN3 inn_d inn_b agnd agnd sg13_lv_nmos w=1u l=0.13u
XMIN4 inn_d inn_b vio vio sg13_lv_pmos w=2u l=0.13u

* time INN high
XRNH1 inn_d inn_high1 agnd rppd w=0.5u l=636u b=0
XRNH2 inn_high1 inn_high2 agnd rppd w=0.5u l=636u b=0
XRNH3 inn_high2 inn_high3 agnd rppd w=0.5u l=636u b=0
XRNH4 inn_high3 timer_inn_high agnd rppd w=0.5u l=636u b=0
XCNH timer_inn_high agnd cap_cmim w=73u l=73u
XMNH timer_inn_high inn_b agnd agnd sg13_lv_nmos w=4u l=0.13u
XMNHN live_inn_high timer_inn_high agnd agnd sg13_lv_nmos w=0.5u l=2u
XMNHP live_inn_high timer_inn_high vio vio sg13_lv_pmos w=2u l=2u

* time INN low
XRNL1 inn_b inn_low1 agnd rppd w=0.5u l=636u b=0
XRNL2 inn_low1 inn_low2 agnd rppd w=0.5u l=636u b=0
XRNL3 inn_low2 inn_low3 agnd rppd w=0.5u l=636u b=0
XRNL4 inn_low3 timer_inn_low agnd rppd w=0.5u l=636u b=0
XCNL timer_inn_low agnd cap_cmim w=73u l=73u
XMNL timer_inn_low inn_d agnd agnd sg13_lv_nmos w=4u l=0.13u
XMNLN live_inn_low timer_inn_low agnd agnd sg13_lv_nmos w=0.5u l=2u
XMNLP live_inn_low timer_inn_low vio vio sg13_lv_pmos w=2u l=2u

* flag a lost line
XMLP1 lost_inp live_inp_high lost_inp_n agnd sg13_lv_nmos w=1u l=0.13u
XMLP2 lost_inp_n live_inp_low agnd agnd sg13_lv_nmos w=1u l=0.13u
XMLP3 lost_inp live_inp_high vio vio sg13_lv_pmos w=1u l=0.13u
XMLP4 lost_inp live_inp_low vio vio sg13_lv_pmos w=1u l=0.13u
XMLN1 lost_inn live_inn_high lost_inn_n agnd sg13_lv_nmos w=1u l=0.13u
XMLN2 lost_inn_n live_inn_low agnd agnd sg13_lv_nmos w=1u l=0.13u
XMLN3 lost_inn live_inn_high vio vio sg13_lv_pmos w=1u l=0.13u
XMLN4 lost_inn live_inn_low vio vio sg13_lv_pmos w=1u l=0.13u

* invert arm
XMAN arm_b arm agnd agnd sg13_lv_nmos w=0.5u l=0.13u
XMAP arm_b arm vio vio sg13_lv_pmos w=1u l=0.13u

* run while armed and both lines live
XMRN1 run lost_inp agnd agnd sg13_lv_nmos w=0.5u l=0.13u
XMRN2 run lost_inn agnd agnd sg13_lv_nmos w=0.5u l=0.13u
XMRN3 run arm_b agnd agnd sg13_lv_nmos w=0.5u l=0.13u
XMRP1 run_1 lost_inp vio vio sg13_lv_pmos w=3u l=0.13u
XMRP2 run_2 lost_inn run_1 vio sg13_lv_pmos w=3u l=0.13u
XMRP3 run arm_b run_2 vio sg13_lv_pmos w=3u l=0.13u

* drive enable
XMMN mute run agnd agnd sg13_lv_nmos w=1u l=0.13u
XMMP mute run vio vio sg13_lv_pmos w=2u l=0.13u
XMEN enable mute agnd agnd sg13_lv_nmos w=2u l=0.13u
XMEP enable mute vio vio sg13_lv_pmos w=4u l=0.13u

* shift the mute to AVDD
XMSN1 shift_a run agnd agnd sg13_hv_nmos w=4u l=0.6u      ; a VIO gate must overpower the PMOS at ss_cold
XMSN2 shift_b mute agnd agnd sg13_hv_nmos w=4u l=0.6u
XMSP1 shift_a shift_b avdd avdd sg13_hv_pmos w=0.5u l=1u  ; weak, so the 1.2 V pull-down wins
XMSP2 shift_b shift_a avdd avdd sg13_hv_pmos w=0.5u l=1u

* drive hold and holdb
XMHN hold shift_b agnd agnd sg13_hv_nmos w=2u l=0.6u
XMHP hold shift_b avdd avdd sg13_hv_pmos w=4u l=0.5u
XMBN holdb shift_a agnd agnd sg13_hv_nmos w=2u l=0.6u
XMBP holdb shift_a avdd avdd sg13_hv_pmos w=4u l=0.5u

* wire loads
XC1 inp_b agnd cparasitic c=3f
XC2 inp_d agnd cparasitic c=3f
XC3 inn_b agnd cparasitic c=3f
XC4 inn_d agnd cparasitic c=3f
XC5 lost_inp agnd cparasitic c=3f
XC6 lost_inn agnd cparasitic c=3f
XC7 run agnd cparasitic c=3f
XC8 mute agnd cparasitic c=5f
XC9 shift_a agnd cparasitic c=3f
XC10 shift_b agnd cparasitic c=3f
XC11 enable agnd cparasitic c=5f
.ends
