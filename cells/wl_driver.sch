v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {opin.sym} 320 0 0 0 {name=p2 lab=WL}
C {ipin.sym} 0 200 0 0 {name=p3 lab=CLAMP}
C {iopin.sym} 0 -100 0 1 {name=p4 lab=VDDP}
C {iopin.sym} 0 100 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M1 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -90 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=WL}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 120 30 0 1 {name=l6 lab=WL}
C {lab_pin.sym} 120 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l9 lab=CLAMP}
C {lab_pin.sym} 260 30 0 1 {name=l10 lab=WL}
C {lab_pin.sym} 260 90 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 260 60 0 1 {name=l12 lab=VSS}
T {WL rise under 0.1 ns into 32 access gates and 8 fF} 150 -80 0 0 0.2 0.2 {}
T {clamp: holds WL low while VDDP is off} 280 40 0 0 0.2 0.2 {}
