v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=VBO}
C {opin.sym} -300 100 0 0 {name=p2 lab=VPRE}
C {iopin.sym} -300 200 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 300 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=NR}
C {lab_pin.sym} 220 70 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=NR}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDDP}
T {replica of the mirror diode at its fast-mode density and length} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M2 l=0.5u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=VR}
C {lab_pin.sym} 540 70 0 1 {name=l6 lab=VR}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=NR}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=NR}
T {replica of the pair at its length and 1/12 of its density, body on its source in an isolated p-well; the well's isolbox junctions are left out, see doc/notes/isolated_well_timestep.md} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 100 0 0 {name=l9 lab=VBO}
C {lab_pin.sym} 860 70 0 1 {name=l10 lab=NR}
C {lab_pin.sym} 860 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 100 0 1 {name=l12 lab=VSS}
T {replica sink, 1 uA} 880 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 100 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 100 0 0 {name=l13 lab=VBO}
C {lab_pin.sym} 1180 70 0 1 {name=l14 lab=PB}
C {lab_pin.sym} 1180 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1180 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 100 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 1500 70 0 1 {name=l18 lab=VDDP}
C {lab_pin.sym} 1500 130 0 1 {name=l19 lab=PB}
C {lab_pin.sym} 1500 100 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 1820 70 0 1 {name=l22 lab=VDDP}
C {lab_pin.sym} 1820 130 0 1 {name=l23 lab=VR}
C {lab_pin.sym} 1820 100 0 1 {name=l24 lab=VDDP}
T {replica feed, 0.25 uA} 1840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l25 lab=VPRE}
C {lab_pin.sym} 220 330 0 1 {name=l26 lab=OA}
C {lab_pin.sym} 220 390 0 1 {name=l27 lab=OT}
C {lab_pin.sym} 220 360 0 1 {name=l28 lab=VSS}
T {OTA pair} 240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=l29 lab=VR}
C {lab_pin.sym} 540 330 0 1 {name=l30 lab=PG}
C {lab_pin.sym} 540 390 0 1 {name=l31 lab=OT}
C {lab_pin.sym} 540 360 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 360 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 360 0 0 {name=l33 lab=OA}
C {lab_pin.sym} 860 330 0 1 {name=l34 lab=VDDP}
C {lab_pin.sym} 860 390 0 1 {name=l35 lab=OA}
C {lab_pin.sym} 860 360 0 1 {name=l36 lab=VDDP}
T {OTA mirror} 880 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 360 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 360 0 0 {name=l37 lab=OA}
C {lab_pin.sym} 1180 330 0 1 {name=l38 lab=VDDP}
C {lab_pin.sym} 1180 390 0 1 {name=l39 lab=PG}
C {lab_pin.sym} 1180 360 0 1 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 360 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 360 0 0 {name=l41 lab=VBO}
C {lab_pin.sym} 1500 330 0 1 {name=l42 lab=OT}
C {lab_pin.sym} 1500 390 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1500 360 0 1 {name=l44 lab=VSS}
T {OTA tail, 0.5 uA, low gm for phase margin} 1520 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 360 0 0 {name=M12 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 360 0 0 {name=l45 lab=PG}
C {lab_pin.sym} 1820 330 0 1 {name=l46 lab=VDDP}
C {lab_pin.sym} 1820 390 0 1 {name=l47 lab=VPRE}
C {lab_pin.sym} 1820 360 0 1 {name=l48 lab=VDDP}
T {pass device, sources only} 1840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 620 0 0 {name=l49 lab=VBO}
C {lab_pin.sym} 220 590 0 1 {name=l50 lab=VPRE}
C {lab_pin.sym} 220 650 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 620 0 1 {name=l52 lab=VSS}
T {bleed, about 2.5 uA; the pass device only sources} 240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 620 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 520 590 0 1 {name=l53 lab=PG}
C {lab_pin.sym} 520 650 0 1 {name=l54 lab=CZ}
T {Miller compensation: VPRE slews 0.4 V/us at start-up} 560 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 620 0 0 {name=R2 w=0.5u l=160u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 590 0 1 {name=l55 lab=CZ}
C {lab_pin.sym} 840 650 0 1 {name=l56 lab=VPRE}
T {about 80 kOhm in series with C1: a zero near the pass device's pole at the bleed current, for phase margin at ff} 880 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 620 0 0 {name=C2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 590 0 1 {name=l57 lab=VPRE}
C {lab_pin.sym} 1160 650 0 1 {name=l58 lab=VSS}
T {VPRE decap, about 10 pF: a write restores some 200 fC through the precharge at once} 1200 670 0 0 0.2 0.2 {}
T {generated by cells/gen_analog_cells.py; edit the generator, not this file} -300 -200 0 0 0.2 0.2 {}
