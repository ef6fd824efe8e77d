v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=SLEEP}
C {ipin.sym} 0 40 0 0 {name=p2 lab=RST_N}
C {opin.sym} 600 0 0 0 {name=p3 lab=HG}
C {opin.sym} 600 40 0 0 {name=p4 lab=CLAMP}
C {iopin.sym} 0 -120 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 240 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l1 lab=SLEEP}
C {lab_pin.sym} 120 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=awake}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l5 lab=SLEEP}
C {lab_pin.sym} 120 30 0 1 {name=l6 lab=awake}
C {lab_pin.sym} 120 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=l9 lab=awake}
C {lab_pin.sym} 260 -90 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 260 -30 0 1 {name=l11 lab=HG}
C {lab_pin.sym} 260 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l13 lab=awake}
C {lab_pin.sym} 260 30 0 1 {name=l14 lab=HG}
C {lab_pin.sym} 260 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 260 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l17 lab=awake}
C {lab_pin.sym} 420 -90 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=CLAMP}
C {lab_pin.sym} 420 -60 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -60 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -60 0 0 {name=l21 lab=RST_N}
C {lab_pin.sym} 540 -90 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 540 -30 0 1 {name=l23 lab=CLAMP}
C {lab_pin.sym} 540 -60 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l25 lab=awake}
C {lab_pin.sym} 420 30 0 1 {name=l26 lab=CLAMP}
C {lab_pin.sym} 420 90 0 1 {name=l27 lab=stack}
C {lab_pin.sym} 420 60 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {name=l29 lab=RST_N}
C {lab_pin.sym} 420 130 0 1 {name=l30 lab=stack}
C {lab_pin.sym} 420 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l32 lab=VSS}
T {always-on domain: minimum widths, leakage only} 100 -140 0 0 0.2 0.2 {}
T {weak inverter: twice the width it had for the 400 um header, for twice the gate charge, so the wake ramp and the inrush stay as they were} 200 -120 0 0 0.2 0.2 {}
T {CLAMP = SLEEP or not RST_N} 400 -120 0 0 0.2 0.2 {}
