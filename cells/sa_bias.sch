v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 0 0 0 {name=p1 lab=VBNF}
C {opin.sym} -300 100 0 0 {name=p2 lab=VBNL}
C {opin.sym} -300 200 0 0 {name=p3 lab=VBC}
C {opin.sym} -300 300 0 0 {name=p4 lab=VBO}
C {iopin.sym} -300 400 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 500 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=VBO}
C {lab_pin.sym} 220 70 0 1 {name=l2 lab=VBO}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {reference diode, also VBO} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=VBO}
C {lab_pin.sym} 540 70 0 1 {name=l6 lab=PREF}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=RS}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=VSS}
T {8:1 against M1, 70 mV across R1} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 100 0 0 {name=R1 w=0.5u l=380u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 70 0 1 {name=l9 lab=RS}
C {lab_pin.sym} 840 130 0 1 {name=l10 lab=VSS}
T {200 kOhm for 0.5 uA} 880 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 100 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 100 0 0 {name=l11 lab=PREF}
C {lab_pin.sym} 1180 70 0 1 {name=l12 lab=VDDP}
C {lab_pin.sym} 1180 130 0 1 {name=l13 lab=PREF}
C {lab_pin.sym} 1180 100 0 1 {name=l14 lab=VDDP}
T {PMOS mirror diode} 1200 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 100 0 0 {name=l15 lab=PREF}
C {lab_pin.sym} 1500 70 0 1 {name=l16 lab=VDDP}
C {lab_pin.sym} 1500 130 0 1 {name=l17 lab=VBO}
C {lab_pin.sym} 1500 100 0 1 {name=l18 lab=VDDP}
T {feeds M1} 1520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l19 lab=SU}
C {lab_pin.sym} 1820 70 0 1 {name=l20 lab=PREF}
C {lab_pin.sym} 1820 130 0 1 {name=l21 lab=VBO}
C {lab_pin.sym} 1820 100 0 1 {name=l22 lab=VSS}
T {start-up injector} 1840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l23 lab=VBO}
C {lab_pin.sym} 220 330 0 1 {name=l24 lab=SU}
C {lab_pin.sym} 220 390 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 220 360 0 1 {name=l26 lab=VSS}
T {turns the injector off once VBO is up} 240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 540 330 0 1 {name=l28 lab=VDDP}
C {lab_pin.sym} 540 390 0 1 {name=l29 lab=SU}
C {lab_pin.sym} 540 360 0 1 {name=l30 lab=VDDP}
T {weak pull-up, about 0.1 uA} 560 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 360 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 360 0 0 {name=l31 lab=PREF}
C {lab_pin.sym} 860 330 0 1 {name=l32 lab=VDDP}
C {lab_pin.sym} 860 390 0 1 {name=l33 lab=VBNF}
C {lab_pin.sym} 860 360 0 1 {name=l34 lab=VDDP}
T {0.5 uA into the fast diode} 880 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 360 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 360 0 0 {name=l35 lab=VBNF}
C {lab_pin.sym} 1180 330 0 1 {name=l36 lab=VBNF}
C {lab_pin.sym} 1180 390 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1180 360 0 1 {name=l38 lab=VSS}
T {fast diode: tail W/L over 20} 1200 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 360 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 360 0 0 {name=l39 lab=PREF}
C {lab_pin.sym} 1500 330 0 1 {name=l40 lab=VDDP}
C {lab_pin.sym} 1500 390 0 1 {name=l41 lab=VBNL}
C {lab_pin.sym} 1500 360 0 1 {name=l42 lab=VDDP}
T {0.25 uA into the low-power diode} 1520 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=M11 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 360 0 0 {name=l43 lab=VBNL}
C {lab_pin.sym} 1820 330 0 1 {name=l44 lab=VBNL}
C {lab_pin.sym} 1820 390 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1820 360 0 1 {name=l46 lab=VSS}
T {low-power diode: tail W/L over 4} 1840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 620 0 0 {name=M12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 620 0 0 {name=l47 lab=PREF}
C {lab_pin.sym} 220 590 0 1 {name=l48 lab=VDDP}
C {lab_pin.sym} 220 650 0 1 {name=l49 lab=VBC}
C {lab_pin.sym} 220 620 0 1 {name=l50 lab=VDDP}
T {0.25 uA into the cascode bias diode} 240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 620 0 0 {name=M13 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 620 0 0 {name=l51 lab=VBC}
C {lab_pin.sym} 540 590 0 1 {name=l52 lab=VBC}
C {lab_pin.sym} 540 650 0 1 {name=l53 lab=NC}
C {lab_pin.sym} 540 620 0 1 {name=l54 lab=VSS}
T {cascode bias diode at the cascode length} 560 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 620 0 0 {name=M18 l=6.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 0 {name=l55 lab=VBC}
C {lab_pin.sym} 860 590 0 1 {name=l56 lab=NC}
C {lab_pin.sym} 860 650 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 860 620 0 1 {name=l58 lab=VSS}
T {sets the tail at V_DSsat + 10 mV (fs) to 60 mV (sf)} 880 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 620 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 590 0 1 {name=l59 lab=VBNF}
C {lab_pin.sym} 1160 650 0 1 {name=l60 lab=VSS}
T {fast line decap, small enough to charge in 0.5 us} 1200 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 620 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 590 0 1 {name=l61 lab=VBNL}
C {lab_pin.sym} 1480 650 0 1 {name=l62 lab=VSS}
T {low-power line decap, small enough for its 0.25 uA diode to settle within the 1 us wake at ss} 1520 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 620 0 0 {name=C3 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 590 0 1 {name=l63 lab=VBC}
C {lab_pin.sym} 1800 650 0 1 {name=l64 lab=VSS}
T {cascode line decap} 1840 670 0 0 0.2 0.2 {}
T {generated by cells/gen_analog_cells.py; edit the generator, not this file} -300 -200 0 0 0.2 0.2 {}
