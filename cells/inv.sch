v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {opin.sym} 200 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 0 -100 0 1 {name=p3 lab=VDD}
C {iopin.sym} 0 100 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 120 30 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 120 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l8 lab=VSS}
T {2:1 for equal rise and fall} 150 -70 0 0 0.2 0.2 {}
