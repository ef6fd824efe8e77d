v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica of the mirror diode at its
fast-mode density and length} 650 -294 0 0 0.2 0.2 {}
T {replica of the pair at its length and 1/12
of its density, body on its source in an
isolated p-well. The well's isolbox junctions
are left out, see
doc/notes/isolated_well_timestep.md} 370 -140 0 1 0.2 0.2 {}
T {replica sink, 1 uA} 690 130 0 0 0.2 0.2 {}
T {replica feed,
0.25 uA} 450 -294 0 0 0.2 0.2 {}
T {OTA pair} 930 -54 0 0 0.2 0.2 {}
T {OTA mirror} 960 -410 0 0 0.2 0.2 {}
T {OTA tail, 0.5 uA, low gm
for phase margin} 1140 50 0 0 0.2 0.2 {}
T {pass device, sources only} 1850 -350 0 0 0.2 0.2 {}
T {bleed, about 2.5 uA, because
the pass device only sources} 1790 186 0 0 0.2 0.2 {}
T {Miller compensation, VPRE slews
0.4 V/us at start-up} 1540 -195 0 1 0.2 0.2 {}
T {about 80 kOhm in series with C1,
a zero near the pass device's
pole at the bleed current for
phase margin at ff} 1540 -40 0 1 0.2 0.2 {}
T {VPRE decap, about 10 pF. A write
restores some 200 fC through the
precharge at once} 2120 -20 0 0 0.2 0.2 {}
N -120 -440 2380 -440 {}
N -120 380 2380 380 {}
N 0 -370 0 -440 {}
N 0 -340 0 -370 {}
N 440 -370 440 -440 {}
N 440 -340 440 -370 {}
N 40 -340 400 -340 {}
N 100 -340 100 -280 {}
N 100 -280 0 -280 {}
N 0 -310 0 170 {}
N -40 200 -80 200 {}
N 0 230 0 380 {}
N 0 200 0 230 {}
N 440 -310 440 -190 {}
N 400 -160 360 -160 {}
N 360 -160 360 -220 {}
N 360 -220 440 -220 {}
N 440 -160 440 -130 {}
N 640 -370 640 -440 {}
N 640 -340 640 -370 {}
N 600 -340 560 -340 {}
N 560 -340 560 -280 {}
N 560 -280 640 -280 {}
N 440 -130 440 -60 {}
N 440 -60 640 -60 {}
N 640 -310 640 110 {}
N 600 140 560 140 {}
N 640 170 640 380 {}
N 640 140 640 170 {}
N 920 -370 920 -440 {}
N 920 -340 920 -370 {}
N 1200 -370 1200 -440 {}
N 1200 -340 1200 -370 {}
N 960 -340 1160 -340 {}
N 1020 -340 1020 -280 {}
N 1020 -280 920 -280 {}
N 920 -310 920 -130 {}
N 1200 -310 1200 -130 {}
N 880 -100 840 -100 {}
N 1240 -100 1280 -100 {}
N 920 -100 980 -100 {}
N 1200 -100 1140 -100 {}
N 920 -70 920 -20 {}
N 920 -20 1200 -20 {}
N 1200 -20 1200 -70 {}
N 1060 -20 1060 30 {}
N 1020 60 980 60 {}
N 1060 90 1060 380 {}
N 1060 60 1060 90 {}
N 1200 -220 1680 -220 {}
N 1680 -220 1680 -340 {}
N 1680 -340 1740 -340 {}
N 1780 -370 1780 -440 {}
N 1780 -340 1780 -370 {}
N 1560 -220 1560 -160 {}
N 1560 -100 1560 -40 {}
N 1560 20 1560 60 {}
N 1560 60 1780 60 {}
N 1780 -310 1780 110 {}
N 1740 140 1700 140 {}
N 1780 170 1780 380 {}
N 1780 140 1780 170 {}
N 1780 -160 2340 -160 {}
N 2040 -30 2040 -160 {}
N 2040 30 2040 380 {}
C {ipin.sym} -80 200 0 0 {name=p1 lab=VBO}
C {opin.sym} 2340 -160 0 0 {name=p2 lab=VPRE}
C {iopin.sym} -120 -440 0 1 {name=p3 lab=VDDP}
C {iopin.sym} -120 380 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -340 0 0 {name=M1 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -160 0 0 {name=M2 l=0.5u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 140 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -340 0 1 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -340 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -100 0 1 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -340 0 1 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -340 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -340 0 0 {name=M12 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 140 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 -130 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 -10 0 0 {name=R2 w=0.5u l=160u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2040 0 0 0 {name=C2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_wire.sym} 0 0 0 0 {name=l1 lab=PB}
C {lab_wire.sym} 440 -250 0 0 {name=l2 lab=VR}
C {lab_wire.sym} 640 40 0 0 {name=l3 lab=NR}
C {lab_pin.sym} 560 140 0 0 {name=l4 lab=VBO}
C {lab_wire.sym} 920 -200 0 0 {name=l5 lab=OA}
C {lab_pin.sym} 840 -100 0 0 {name=l6 lab=VPRE}
C {lab_pin.sym} 1280 -100 0 1 {name=l7 lab=VR}
C {lab_pin.sym} 980 -100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1140 -100 0 0 {name=l9 lab=VSS}
C {lab_wire.sym} 1100 -20 0 0 {name=l10 lab=OT}
C {lab_pin.sym} 980 60 0 0 {name=l11 lab=VBO}
C {lab_wire.sym} 1300 -220 0 0 {name=l12 lab=PG}
C {lab_wire.sym} 1560 -70 0 0 {name=l13 lab=CZ}
C {lab_pin.sym} 1700 140 0 0 {name=l14 lab=VBO}
