v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair, 2 um^2 for 3.9 mV of dVth
and a small source cap} 850 -205 0 0 0.2 0.2 {}
T {matched to M1} 250 -190 0 1 0.2 0.2 {}
T {mirror diode, W/L 16 lowers V_SG
and lifts the pair's upper edge} 230 -445 0 1 0.2 0.2 {}
T {matched to M3} 870 -440 0 0 0.2 0.2 {}
T {cascode shared by both tails,
0.5 uA/sq at 10 uA keeps
V_DSsat near 0.11 V} 660 -60 0 0 0.2 0.2 {}
T {fast tail, 20 squares,
20:1 on the fast diode} 370 232 0 0 0.2 0.2 {}
T {fast enable, under 10 mV
at the ff tail current} 410 100 0 0 0.2 0.2 {}
T {low-power tail, same density as the fast
one at a tenth of the current, so both
sit in one window} 790 296 0 1 0.2 0.2 {}
T {low-power enable} 790 156 0 1 0.2 0.2 {}
T {output stage, half of M3,
trips at the balanced X} 1370 -445 0 0 0.2 0.2 {}
T {cuts M8 off while both enables are low
and X floats. On the drain side,
so the trip point does not move} 1420 -300 0 0 0.2 0.2 {}
T {sink cascode, a quarter of M5} 1420 -40 0 0 0.2 0.2 {}
T {fast sink, a quarter
of the fast tail} 1600 240 0 0 0.2 0.2 {}
T {copies the drop of M7
at a quarter of its current} 1600 100 0 0 0.2 0.2 {}
T {low-power sink, a quarter
of the low-power tail} 1190 296 0 0 0.2 0.2 {}
T {low-power sink switch} 1190 156 0 0 0.2 0.2 {}
T {clears OUT between reads, so a read
of 0 needs no slew from the sink} 1790 -12 0 0 0.2 0.2 {}
T {equalizes X and Y between reads.
Without it X stays low after a 1
and the next read starts resolved} 330 -262 0 0 0.2 0.2 {}
T {local NOR of the two enables} 2180 -445 0 0 0.2 0.2 {}
T {SAEON inverter} 2520 -345 0 1 0.2 0.2 {}
N 100 -540 2740 -540 {}
N 100 440 2740 440 {}
N 300 -450 300 -540 {}
N 300 -420 300 -450 {}
N 800 -450 800 -540 {}
N 800 -420 800 -450 {}
N 340 -420 760 -420 {}
N 420 -420 420 -360 {}
N 420 -360 300 -360 {}
N 300 -390 300 -180 {}
N 800 -390 800 -180 {}
N 520 -310 300 -310 {}
N 580 -310 800 -310 {}
N 550 -270 550 -230 {}
N 550 -310 550 -400 {}
N 260 -150 200 -150 {}
N 840 -150 900 -150 {}
N 300 -150 360 -150 {}
N 800 -150 740 -150 {}
N 300 -120 300 -90 {}
N 300 -90 800 -90 {}
N 800 -90 800 -120 {}
N 550 -90 550 -60 {}
N 510 -30 200 -30 {}
N 550 -30 610 -30 {}
N 550 0 550 40 {}
N 300 40 800 40 {}
N 300 40 300 80 {}
N 800 40 800 80 {}
N 300 140 300 220 {}
N 800 140 800 220 {}
N 300 110 360 110 {}
N 800 110 740 110 {}
N 300 280 300 440 {}
N 300 250 300 280 {}
N 800 280 800 440 {}
N 800 250 800 280 {}
N 260 110 200 110 {}
N 260 250 200 250 {}
N 840 110 1140 110 {}
N 840 250 1140 250 {}
N 1000 110 1000 20 {}
N 1040 250 1040 360 {}
N 1300 -450 1300 -540 {}
N 1300 -420 1300 -450 {}
N 1260 -420 1220 -420 {}
N 1220 -420 1220 -340 {}
N 1220 -340 800 -340 {}
N 1300 -390 1300 -310 {}
N 1300 -280 1360 -280 {}
N 1260 -280 1220 -280 {}
N 1300 -250 1300 -60 {}
N 1300 -160 1900 -160 {}
N 1260 -30 1220 -30 {}
N 1300 -30 1360 -30 {}
N 1300 0 1300 40 {}
N 1180 40 1420 40 {}
N 1180 40 1180 80 {}
N 1420 40 1420 80 {}
N 1180 140 1180 220 {}
N 1420 140 1420 220 {}
N 1180 110 1240 110 {}
N 1420 110 1360 110 {}
N 1180 280 1180 440 {}
N 1180 250 1180 280 {}
N 1420 280 1420 440 {}
N 1420 250 1420 280 {}
N 1460 110 1500 110 {}
N 1460 250 1500 250 {}
N 1780 -90 1780 -160 {}
N 1780 -30 1780 440 {}
N 1780 -60 1780 -30 {}
N 1740 -60 1700 -60 {}
N 2100 -450 2100 -540 {}
N 2100 -420 2100 -450 {}
N 2100 -390 2100 -330 {}
N 2100 -300 2160 -300 {}
N 2100 -270 2100 -90 {}
N 2100 -180 2340 -180 {}
N 2340 -180 2340 -90 {}
N 2100 -30 2100 440 {}
N 2100 -60 2100 -30 {}
N 2340 -30 2340 440 {}
N 2340 -60 2340 -30 {}
N 2060 -420 2020 -420 {}
N 2060 -300 2020 -300 {}
N 2060 -60 2020 -60 {}
N 2380 -60 2420 -60 {}
N 2620 -330 2620 -540 {}
N 2620 -300 2620 -330 {}
N 2620 -30 2620 440 {}
N 2620 -60 2620 -30 {}
N 2580 -300 2540 -300 {}
N 2540 -300 2540 -60 {}
N 2540 -60 2580 -60 {}
N 2340 -180 2540 -180 {}
N 2620 -270 2620 -90 {}
N 2620 -180 2680 -180 {}
C {ipin.sym} 900 -150 2 0 {name=p1 lab=INP}
C {ipin.sym} 200 -150 0 0 {name=p2 lab=INN}
C {opin.sym} 1900 -160 0 0 {name=p3 lab=OUT}
C {ipin.sym} 200 110 0 0 {name=p4 lab=SAEF}
C {ipin.sym} 1000 20 1 0 {name=p5 lab=SAEL}
C {ipin.sym} 200 250 0 0 {name=p6 lab=VBNF}
C {ipin.sym} 1040 360 3 0 {name=p7 lab=VBNL}
C {ipin.sym} 200 -30 0 0 {name=p8 lab=VBC}
C {iopin.sym} 100 -540 0 1 {name=p9 lab=VDDP}
C {iopin.sym} 100 440 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -150 0 1 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -150 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -420 0 1 {name=M3 l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -420 0 0 {name=M4 l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 -30 0 0 {name=M5 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 250 0 0 {name=M6 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 110 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 250 0 1 {name=M17 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 110 0 1 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -420 0 0 {name=M8 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -280 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -30 0 0 {name=M9 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 250 0 1 {name=M10 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 110 0 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 250 0 0 {name=M19 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 110 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -420 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -300 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -60 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -60 0 1 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -60 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -60 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -290 3 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 300 -230 0 0 {name=l1 lab=Y}
C {lab_wire.sym} 800 -230 0 0 {name=l2 lab=X}
C {lab_pin.sym} 550 -230 0 1 {name=l3 lab=SAEON}
C {lab_pin.sym} 550 -400 0 1 {name=l4 lab=VDDP}
C {lab_pin.sym} 360 -150 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 740 -150 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} 610 -90 0 0 {name=l7 lab=CS}
C {lab_pin.sym} 610 -30 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 400 40 0 0 {name=l9 lab=T}
C {lab_wire.sym} 300 200 0 0 {name=l10 lab=DF}
C {lab_wire.sym} 800 200 0 0 {name=l11 lab=DL}
C {lab_pin.sym} 360 110 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 740 110 0 0 {name=l13 lab=VSS}
C {lab_wire.sym} 1300 -340 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 1360 -280 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 1220 -280 0 0 {name=l16 lab=SAEB}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VBC}
C {lab_pin.sym} 1360 -30 0 1 {name=l18 lab=VSS}
C {lab_wire.sym} 1360 40 0 0 {name=l19 lab=OC}
C {lab_wire.sym} 1180 200 0 0 {name=l20 lab=OSL}
C {lab_wire.sym} 1420 200 0 0 {name=l21 lab=OSF}
C {lab_pin.sym} 1240 110 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1360 110 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1500 110 0 1 {name=l24 lab=SAEF}
C {lab_pin.sym} 1500 250 0 1 {name=l25 lab=VBNF}
C {lab_pin.sym} 1700 -60 0 0 {name=l26 lab=SAEB}
C {lab_wire.sym} 2100 -360 0 0 {name=l27 lab=SN}
C {lab_pin.sym} 2160 -300 0 1 {name=l28 lab=VDDP}
C {lab_pin.sym} 2020 -420 0 0 {name=l29 lab=SAEF}
C {lab_pin.sym} 2020 -300 0 0 {name=l30 lab=SAEL}
C {lab_pin.sym} 2020 -60 0 0 {name=l31 lab=SAEF}
C {lab_pin.sym} 2420 -60 0 1 {name=l32 lab=SAEL}
C {lab_wire.sym} 2200 -180 0 0 {name=l33 lab=SAEB}
C {lab_pin.sym} 2680 -180 0 1 {name=l34 lab=SAEON}
