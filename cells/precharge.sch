v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -260 0 1 {name=p1 lab=BL}
C {iopin.sym} 0 -220 0 1 {name=p2 lab=BLB}
C {ipin.sym} 0 -180 0 0 {name=p3 lab=PRE_B}
C {iopin.sym} 0 -140 0 1 {name=p4 lab=VPRE}
C {iopin.sym} 0 -100 0 1 {name=p5 lab=VDDP}
T {precharge: 0.5 um, since a read leaves only a few hundred mV to restore and each um costs energy on PRE_B every read; in the CI run of 645e68f every read found its bitlines restored} 100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=PRE_B}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=VPRE}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=PRE_B}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=VPRE}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDP}
T {equalizer: half a precharge device} 500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=PRE_B}
C {lab_pin.sym} 520 -30 0 1 {name=l10 lab=BL}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDDP}
