v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -900 0 1 {name=p1 lab=BL0}
C {iopin.sym} 0 -860 0 1 {name=p2 lab=BL1}
C {iopin.sym} 0 -820 0 1 {name=p3 lab=BL2}
C {iopin.sym} 0 -780 0 1 {name=p4 lab=BL3}
C {iopin.sym} 0 -740 0 1 {name=p5 lab=BLB0}
C {iopin.sym} 0 -700 0 1 {name=p6 lab=BLB1}
C {iopin.sym} 0 -660 0 1 {name=p7 lab=BLB2}
C {iopin.sym} 0 -620 0 1 {name=p8 lab=BLB3}
C {iopin.sym} 0 -580 0 1 {name=p9 lab=DL}
C {iopin.sym} 0 -540 0 1 {name=p10 lab=DLB}
C {ipin.sym} 0 -500 0 0 {name=p11 lab=SEL0}
C {ipin.sym} 0 -460 0 0 {name=p12 lab=SEL1}
C {ipin.sym} 0 -420 0 0 {name=p13 lab=SEL2}
C {ipin.sym} 0 -380 0 0 {name=p14 lab=SEL3}
C {ipin.sym} 0 -340 0 0 {name=p15 lab=SELB0}
C {ipin.sym} 0 -300 0 0 {name=p16 lab=SELB1}
C {ipin.sym} 0 -260 0 0 {name=p17 lab=SELB2}
C {ipin.sym} 0 -220 0 0 {name=p18 lab=SELB3}
C {iopin.sym} 0 -180 0 1 {name=p19 lab=VDDP}
C {iopin.sym} 0 -140 0 1 {name=p20 lab=VSS}
T {PMOS: under 5 kOhm at VPRE, ss 0 C, where the NMOS is off} 100 -80 0 0 0.2 0.2 {}
T {NMOS: carries the write to 0 V} 100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=SEL0}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=BL0}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=DL}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l5 lab=SELB0}
C {lab_pin.sym} 120 70 0 1 {name=l6 lab=BL0}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=DL}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l9 lab=SEL0}
C {lab_pin.sym} 120 170 0 1 {name=l10 lab=BLB0}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=DLB}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=M4 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l13 lab=SELB0}
C {lab_pin.sym} 120 270 0 1 {name=l14 lab=BLB0}
C {lab_pin.sym} 120 330 0 1 {name=l15 lab=DLB}
C {lab_pin.sym} 120 300 0 1 {name=l16 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=SEL1}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=BL1}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=DL}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M6 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=SELB1}
C {lab_pin.sym} 420 70 0 1 {name=l22 lab=BL1}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=DL}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l25 lab=SEL1}
C {lab_pin.sym} 420 170 0 1 {name=l26 lab=BLB1}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=DLB}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=SELB1}
C {lab_pin.sym} 420 270 0 1 {name=l30 lab=BLB1}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=DLB}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l33 lab=SEL2}
C {lab_pin.sym} 720 -30 0 1 {name=l34 lab=BL2}
C {lab_pin.sym} 720 30 0 1 {name=l35 lab=DL}
C {lab_pin.sym} 720 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M10 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l37 lab=SELB2}
C {lab_pin.sym} 720 70 0 1 {name=l38 lab=BL2}
C {lab_pin.sym} 720 130 0 1 {name=l39 lab=DL}
C {lab_pin.sym} 720 100 0 1 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l41 lab=SEL2}
C {lab_pin.sym} 720 170 0 1 {name=l42 lab=BLB2}
C {lab_pin.sym} 720 230 0 1 {name=l43 lab=DLB}
C {lab_pin.sym} 720 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M12 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l45 lab=SELB2}
C {lab_pin.sym} 720 270 0 1 {name=l46 lab=BLB2}
C {lab_pin.sym} 720 330 0 1 {name=l47 lab=DLB}
C {lab_pin.sym} 720 300 0 1 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l49 lab=SEL3}
C {lab_pin.sym} 1020 -30 0 1 {name=l50 lab=BL3}
C {lab_pin.sym} 1020 30 0 1 {name=l51 lab=DL}
C {lab_pin.sym} 1020 0 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M14 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l53 lab=SELB3}
C {lab_pin.sym} 1020 70 0 1 {name=l54 lab=BL3}
C {lab_pin.sym} 1020 130 0 1 {name=l55 lab=DL}
C {lab_pin.sym} 1020 100 0 1 {name=l56 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l57 lab=SEL3}
C {lab_pin.sym} 1020 170 0 1 {name=l58 lab=BLB3}
C {lab_pin.sym} 1020 230 0 1 {name=l59 lab=DLB}
C {lab_pin.sym} 1020 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M16 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l61 lab=SELB3}
C {lab_pin.sym} 1020 270 0 1 {name=l62 lab=BLB3}
C {lab_pin.sym} 1020 330 0 1 {name=l63 lab=DLB}
C {lab_pin.sym} 1020 300 0 1 {name=l64 lab=VDDP}
