v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {ipin.sym} 0 40 0 0 {name=p2 lab=B}
C {opin.sym} 320 0 0 0 {name=p3 lab=Y}
C {iopin.sym} 0 -120 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 240 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 0 {name=M2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -60 0 0 {name=l5 lab=B}
C {lab_pin.sym} 240 -90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 240 -30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 240 -60 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l9 lab=A}
C {lab_pin.sym} 120 30 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 120 90 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 120 60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 160 0 0 {name=l13 lab=B}
C {lab_pin.sym} 120 130 0 1 {name=l14 lab=mid}
C {lab_pin.sym} 120 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 160 0 1 {name=l16 lab=VSS}
T {pull-ups: one alone matches the inverter's 0.6u NMOS fall} 260 -80 0 0 0.2 0.2 {}
T {stack: twice the inverter NMOS, 0.3u each way} 160 100 0 0 0.2 0.2 {}
