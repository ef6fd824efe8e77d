v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -340 0 0 {name=p1 lab=D}
C {ipin.sym} 0 -300 0 0 {name=p2 lab=LAT_EN}
C {opin.sym} 0 -260 0 0 {name=p3 lab=Q}
C {iopin.sym} 0 -220 0 1 {name=p4 lab=VDDP}
C {iopin.sym} 0 -180 0 1 {name=p5 lab=VSS}
T {enable inverter} 100 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -40 0 0 {name=l1 lab=LAT_EN}
C {lab_pin.sym} 120 -70 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 120 -10 0 1 {name=l3 lab=LEB}
C {lab_pin.sym} 120 -40 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l5 lab=LAT_EN}
C {lab_pin.sym} 120 30 0 1 {name=l6 lab=LEB}
C {lab_pin.sym} 120 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l8 lab=VSS}
T {input transmission gate} 300 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -40 0 0 {name=l9 lab=LEB}
C {lab_pin.sym} 320 -70 0 1 {name=l10 lab=D}
C {lab_pin.sym} 320 -10 0 1 {name=l11 lab=X}
C {lab_pin.sym} 320 -40 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l13 lab=LAT_EN}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=D}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=X}
C {lab_pin.sym} 320 60 0 1 {name=l16 lab=VSS}
T {storage inverter} 500 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -40 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -40 0 0 {name=l17 lab=X}
C {lab_pin.sym} 520 -70 0 1 {name=l18 lab=VDDP}
C {lab_pin.sym} 520 -10 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 520 -40 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l21 lab=X}
C {lab_pin.sym} 520 30 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 520 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 60 0 1 {name=l24 lab=VSS}
T {feedback, tristated while transparent} 700 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -140 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 720 -170 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 720 -110 0 1 {name=l27 lab=FP}
C {lab_pin.sym} 720 -140 0 1 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -40 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -40 0 0 {name=l29 lab=LAT_EN}
C {lab_pin.sym} 720 -70 0 1 {name=l30 lab=FP}
C {lab_pin.sym} 720 -10 0 1 {name=l31 lab=X}
C {lab_pin.sym} 720 -40 0 1 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l33 lab=LEB}
C {lab_pin.sym} 720 30 0 1 {name=l34 lab=X}
C {lab_pin.sym} 720 90 0 1 {name=l35 lab=FN}
C {lab_pin.sym} 720 60 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 720 130 0 1 {name=l38 lab=FN}
C {lab_pin.sym} 720 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l40 lab=VSS}
T {output buffer: 10 fF pin load in 0.2 ns} 900 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=M11 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -40 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 920 -70 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} 920 -10 0 1 {name=l43 lab=Q}
C {lab_pin.sym} 920 -40 0 1 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 60 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 920 30 0 1 {name=l46 lab=Q}
C {lab_pin.sym} 920 90 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 60 0 1 {name=l48 lab=VSS}
