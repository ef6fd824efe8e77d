v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, also VBO} 390 166 0 1 0.2 0.2 {}
T {8:1 against M1,
70 mV across R1} 800 110 0 0 0.2 0.2 {}
T {200 kOhm for 0.5 uA} 640 250 0 1 0.2 0.2 {}
T {PMOS mirror diode} 730 -330 0 0 0.2 0.2 {}
T {feeds M1} 390 -400 0 1 0.2 0.2 {}
T {start-up injector} 420 -250 0 0 0.2 0.2 {}
T {turns the injector
off once VBO is up} 210 100 0 0 0.2 0.2 {}
T {weak pull-up, about 0.1 uA} 150 -272 0 0 0.2 0.2 {}
T {0.5 uA into the fast diode} 1070 -340 0 0 0.2 0.2 {}
T {fast diode, tail W/L over 20} 960 166 0 1 0.2 0.2 {}
T {0.25 uA into the
low-power diode} 1570 -340 0 0 0.2 0.2 {}
T {low-power diode,
tail W/L over 4} 1460 166 0 1 0.2 0.2 {}
T {0.25 uA into the
cascode bias diode} 2070 -340 0 0 0.2 0.2 {}
T {cascode bias diode
at the cascode length} 1900 40 0 1 0.2 0.2 {}
T {sets the tail at V_DSsat
+ 10 mV (fs) to 60 mV (sf)} 1900 190 0 1 0.2 0.2 {}
T {fast line decap, small enough
to charge in 0.5 us} 1220 -20 0 0 0.2 0.2 {}
T {low-power line decap, small
enough for its 0.25 uA diode
to settle within the 1 us
wake at ss} 1720 -80 0 0 0.2 0.2 {}
T {cascode line decap} 2220 -20 0 0 0.2 0.2 {}
N 0 -420 2400 -420 {}
N 0 400 2400 400 {}
N 140 -350 140 -420 {}
N 140 -320 140 -350 {}
N 100 -320 60 -320 {}
N 140 -290 140 90 {}
N 100 120 60 120 {}
N 140 150 140 400 {}
N 140 120 140 150 {}
N 400 -350 400 -420 {}
N 400 -320 400 -350 {}
N 660 -350 660 -420 {}
N 660 -320 660 -350 {}
N 440 -320 620 -320 {}
N 540 -320 540 -260 {}
N 540 -260 660 -260 {}
N 400 -290 400 90 {}
N 660 -290 660 90 {}
N 440 120 620 120 {}
N 520 120 520 60 {}
N 520 60 400 60 {}
N 400 150 400 400 {}
N 400 120 400 150 {}
N 660 120 720 120 {}
N 660 150 660 230 {}
N 660 290 660 400 {}
N 400 -120 300 -120 {}
N 500 -140 400 -140 {}
N 560 -140 660 -140 {}
N 530 -180 530 -220 {}
N 530 -140 530 -60 {}
N 1000 -350 1000 -420 {}
N 1000 -320 1000 -350 {}
N 960 -320 920 -320 {}
N 1000 -290 1000 90 {}
N 960 120 920 120 {}
N 920 120 920 60 {}
N 920 60 1000 60 {}
N 1000 150 1000 400 {}
N 1000 120 1000 150 {}
N 1000 -120 1300 -120 {}
N 1140 -120 1140 -30 {}
N 1140 30 1140 400 {}
N 1500 -350 1500 -420 {}
N 1500 -320 1500 -350 {}
N 1460 -320 1420 -320 {}
N 1500 -290 1500 90 {}
N 1460 120 1420 120 {}
N 1420 120 1420 60 {}
N 1420 60 1500 60 {}
N 1500 150 1500 400 {}
N 1500 120 1500 150 {}
N 1500 -120 1800 -120 {}
N 1640 -120 1640 -30 {}
N 1640 30 1640 400 {}
N 2000 -350 2000 -420 {}
N 2000 -320 2000 -350 {}
N 1960 -320 1920 -320 {}
N 2000 -290 2000 30 {}
N 1960 60 1920 60 {}
N 1920 60 1920 200 {}
N 1920 200 1960 200 {}
N 1920 60 1920 0 {}
N 1920 0 2000 0 {}
N 2000 60 2060 60 {}
N 2000 90 2000 170 {}
N 2000 230 2000 400 {}
N 2000 200 2000 230 {}
N 2000 -120 2300 -120 {}
N 2140 -120 2140 -30 {}
N 2140 30 2140 400 {}
C {opin.sym} 1300 -120 0 0 {name=p1 lab=VBNF}
C {opin.sym} 1800 -120 0 0 {name=p2 lab=VBNL}
C {opin.sym} 2300 -120 0 0 {name=p3 lab=VBC}
C {opin.sym} 300 -120 2 0 {name=p4 lab=VBO}
C {iopin.sym} 0 -420 0 1 {name=p5 lab=VDDP}
C {iopin.sym} 0 400 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 120 0 1 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 260 0 0 {name=R1 w=0.5u l=380u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -320 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -320 0 1 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 -160 1 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 120 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -320 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -320 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 120 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -320 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 120 0 0 {name=M11 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -320 0 0 {name=M12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 60 0 0 {name=M13 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 200 0 0 {name=M18 l=6.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1640 0 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2140 0 0 0 {name=C3 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 60 -320 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} 140 -120 0 0 {name=l2 lab=SU}
C {lab_pin.sym} 60 120 0 0 {name=l3 lab=VBO}
C {lab_wire.sym} 660 -40 0 0 {name=l4 lab=PREF}
C {lab_pin.sym} 720 120 0 1 {name=l5 lab=VSS}
C {lab_wire.sym} 660 200 0 0 {name=l6 lab=RS}
C {lab_pin.sym} 530 -220 0 1 {name=l7 lab=SU}
C {lab_pin.sym} 530 -60 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 920 -320 0 0 {name=l9 lab=PREF}
C {lab_pin.sym} 1420 -320 0 0 {name=l10 lab=PREF}
C {lab_pin.sym} 1920 -320 0 0 {name=l11 lab=PREF}
C {lab_pin.sym} 2060 60 0 1 {name=l12 lab=VSS}
C {lab_wire.sym} 2000 130 0 0 {name=l13 lab=NC}
