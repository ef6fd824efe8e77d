v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -380 0 1 {name=p1 lab=DL}
C {iopin.sym} 0 -340 0 1 {name=p2 lab=DLB}
C {ipin.sym} 0 -300 0 0 {name=p3 lab=D}
C {ipin.sym} 0 -260 0 0 {name=p4 lab=WDE}
C {iopin.sym} 0 -220 0 1 {name=p5 lab=VPRE}
C {iopin.sym} 0 -180 0 1 {name=p6 lab=VDDP}
C {iopin.sym} 0 -140 0 1 {name=p7 lab=VSS}
T {data and enable inverters} 100 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -40 0 0 {name=l1 lab=D}
C {lab_pin.sym} 120 -70 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 120 -10 0 1 {name=l3 lab=DB}
C {lab_pin.sym} 120 -40 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l5 lab=D}
C {lab_pin.sym} 120 30 0 1 {name=l6 lab=DB}
C {lab_pin.sym} 120 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -40 0 0 {name=l9 lab=WDE}
C {lab_pin.sym} 320 -70 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 320 -10 0 1 {name=l11 lab=WDEB}
C {lab_pin.sym} 320 -40 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l13 lab=WDE}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=WDEB}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l16 lab=VSS}
T {pull-downs: 2 um stacks, flip the cell through the mux in 2.5 ns at sf} 500 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l17 lab=D}
C {lab_pin.sym} 520 130 0 1 {name=l18 lab=DLB}
C {lab_pin.sym} 520 190 0 1 {name=l19 lab=PDB}
C {lab_pin.sym} 520 160 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 260 0 0 {name=l21 lab=WDE}
C {lab_pin.sym} 520 230 0 1 {name=l22 lab=PDB}
C {lab_pin.sym} 520 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 260 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l25 lab=DB}
C {lab_pin.sym} 820 130 0 1 {name=l26 lab=DL}
C {lab_pin.sym} 820 190 0 1 {name=l27 lab=PD}
C {lab_pin.sym} 820 160 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 260 0 0 {name=l29 lab=WDE}
C {lab_pin.sym} 820 230 0 1 {name=l30 lab=PD}
C {lab_pin.sym} 820 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 260 0 1 {name=l32 lab=VSS}
T {cross-coupled pull-ups to VPRE only, the regulator cannot sink} 500 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l33 lab=WDEB}
C {lab_pin.sym} 520 -130 0 1 {name=l34 lab=VPRE}
C {lab_pin.sym} 520 -70 0 1 {name=l35 lab=PU}
C {lab_pin.sym} 520 -100 0 1 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l37 lab=DLB}
C {lab_pin.sym} 520 -30 0 1 {name=l38 lab=PU}
C {lab_pin.sym} 520 30 0 1 {name=l39 lab=DL}
C {lab_pin.sym} 520 0 0 1 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l41 lab=WDEB}
C {lab_pin.sym} 820 -130 0 1 {name=l42 lab=VPRE}
C {lab_pin.sym} 820 -70 0 1 {name=l43 lab=PUB}
C {lab_pin.sym} 820 -100 0 1 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l45 lab=DL}
C {lab_pin.sym} 820 -30 0 1 {name=l46 lab=PUB}
C {lab_pin.sym} 820 30 0 1 {name=l47 lab=DLB}
C {lab_pin.sym} 820 0 0 1 {name=l48 lab=VDDP}
T {pre-restore from VDDP up to about VPRE - Vt after a write, so the regulator restores only the rest; off in reads, where DL stays near VPRE} 500 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 440 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 440 0 0 {name=l49 lab=VPRE}
C {lab_pin.sym} 520 410 0 1 {name=l50 lab=VDDP}
C {lab_pin.sym} 520 470 0 1 {name=l51 lab=DL}
C {lab_pin.sym} 520 440 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=M14 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 440 0 0 {name=l53 lab=VPRE}
C {lab_pin.sym} 820 410 0 1 {name=l54 lab=VDDP}
C {lab_pin.sym} 820 470 0 1 {name=l55 lab=DLB}
C {lab_pin.sym} 820 440 0 1 {name=l56 lab=VSS}
