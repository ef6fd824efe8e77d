v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=BL}
C {iopin.sym} 0 -260 0 1 {name=p2 lab=BLB}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=WL}
C {iopin.sym} 0 -180 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 -140 0 1 {name=p5 lab=VSS}
T {pull-up: minimum width, pull-up ratio 0.5 for writability} 100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l1 lab=QB}
C {lab_pin.sym} 120 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=VDD}
T {pull-down: cell ratio 2 for read stability} 100 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 120 30 0 1 {name=l6 lab=Q}
C {lab_pin.sym} 120 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 420 -90 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 420 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=QB}
C {lab_pin.sym} 420 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l16 lab=VSS}
T {access: 0.3 um gives 15 uA read current at ss} 100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 120 170 0 1 {name=l18 lab=BL}
C {lab_pin.sym} 120 230 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 120 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 420 170 0 1 {name=l22 lab=BLB}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
