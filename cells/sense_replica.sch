v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 100 0 0 {name=p2 lab=INN}
C {opin.sym} -300 200 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 300 0 0 {name=p4 lab=SAEF}
C {ipin.sym} -300 400 0 0 {name=p5 lab=SAEL}
C {ipin.sym} -300 500 0 0 {name=p6 lab=VBNF}
C {ipin.sym} -300 600 0 0 {name=p7 lab=VBNL}
C {ipin.sym} -300 700 0 0 {name=p8 lab=VBC}
C {iopin.sym} -300 800 0 0 {name=p9 lab=VDDP}
C {iopin.sym} -300 900 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 220 70 0 1 {name=l2 lab=X}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {skew: twice M2, resolves 0.5 ns (fast) to 3 ns (low power) after an amplifier with 60 mV at ss} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 540 70 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=VSS}
T {pair: matched to M1} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=M3 l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 100 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 860 70 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 860 130 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 860 100 0 1 {name=l12 lab=VDDP}
T {mirror diode: W/L 16 lowers V_SG and lifts the pair's upper edge} 880 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 100 0 0 {name=M4 l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 100 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 1180 70 0 1 {name=l14 lab=VDDP}
C {lab_pin.sym} 1180 130 0 1 {name=l15 lab=X}
C {lab_pin.sym} 1180 100 0 1 {name=l16 lab=VDDP}
T {mirror: matched to M3} 1200 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 100 0 0 {name=M5 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 100 0 0 {name=l17 lab=VBC}
C {lab_pin.sym} 1500 70 0 1 {name=l18 lab=CS}
C {lab_pin.sym} 1500 130 0 1 {name=l19 lab=T}
C {lab_pin.sym} 1500 100 0 1 {name=l20 lab=VSS}
T {cascode, shared by both tails: 0.5 uA/sq at 10 uA keeps V_DSsat near 0.11 V} 1520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M6 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l21 lab=VBNF}
C {lab_pin.sym} 1820 70 0 1 {name=l22 lab=DF}
C {lab_pin.sym} 1820 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l24 lab=VSS}
T {fast tail: 20 squares, 20:1 on the fast diode} 1840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l25 lab=SAEF}
C {lab_pin.sym} 220 330 0 1 {name=l26 lab=T}
C {lab_pin.sym} 220 390 0 1 {name=l27 lab=DF}
C {lab_pin.sym} 220 360 0 1 {name=l28 lab=VSS}
T {fast enable switch: under 10 mV at the ff tail current} 240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M17 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=l29 lab=VBNL}
C {lab_pin.sym} 540 330 0 1 {name=l30 lab=DL}
C {lab_pin.sym} 540 390 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 540 360 0 1 {name=l32 lab=VSS}
T {low-power tail: same density as the fast one at a tenth of the current, so both sit in one window} 560 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 360 0 0 {name=l33 lab=SAEL}
C {lab_pin.sym} 860 330 0 1 {name=l34 lab=T}
C {lab_pin.sym} 860 390 0 1 {name=l35 lab=DL}
C {lab_pin.sym} 860 360 0 1 {name=l36 lab=VSS}
T {low-power enable switch} 880 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 360 0 0 {name=M8 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 360 0 0 {name=l37 lab=X}
C {lab_pin.sym} 1180 330 0 1 {name=l38 lab=VDDP}
C {lab_pin.sym} 1180 390 0 1 {name=l39 lab=PD}
C {lab_pin.sym} 1180 360 0 1 {name=l40 lab=VDDP}
T {output stage: half of M3, trips at the balanced X} 1200 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 360 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 360 0 0 {name=l41 lab=SAEB}
C {lab_pin.sym} 1500 330 0 1 {name=l42 lab=PD}
C {lab_pin.sym} 1500 390 0 1 {name=l43 lab=RAW}
C {lab_pin.sym} 1500 360 0 1 {name=l44 lab=VDDP}
T {disconnects M8 while both enables are low and X floats; on the drain side, so the trip does not move} 1520 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=M9 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 360 0 0 {name=l45 lab=VBC}
C {lab_pin.sym} 1820 330 0 1 {name=l46 lab=RAW}
C {lab_pin.sym} 1820 390 0 1 {name=l47 lab=OC}
C {lab_pin.sym} 1820 360 0 1 {name=l48 lab=VSS}
T {sink cascode: a quarter of M5} 1840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=M10 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 620 0 0 {name=l49 lab=VBNF}
C {lab_pin.sym} 220 590 0 1 {name=l50 lab=OSF}
C {lab_pin.sym} 220 650 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 620 0 1 {name=l52 lab=VSS}
T {fast sink: a quarter of the fast tail} 240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 620 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 620 0 0 {name=l53 lab=SAEF}
C {lab_pin.sym} 540 590 0 1 {name=l54 lab=OC}
C {lab_pin.sym} 540 650 0 1 {name=l55 lab=OSF}
C {lab_pin.sym} 540 620 0 1 {name=l56 lab=VSS}
T {copies the drop of M7 at a quarter of its current} 560 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 620 0 0 {name=M19 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 0 {name=l57 lab=VBNL}
C {lab_pin.sym} 860 590 0 1 {name=l58 lab=OSL}
C {lab_pin.sym} 860 650 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 860 620 0 1 {name=l60 lab=VSS}
T {low-power sink: a quarter of the low-power tail} 880 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 620 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 620 0 0 {name=l61 lab=SAEL}
C {lab_pin.sym} 1180 590 0 1 {name=l62 lab=OC}
C {lab_pin.sym} 1180 650 0 1 {name=l63 lab=OSL}
C {lab_pin.sym} 1180 620 0 1 {name=l64 lab=VSS}
T {low-power sink switch} 1200 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 620 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 620 0 0 {name=l65 lab=SAEF}
C {lab_pin.sym} 1500 590 0 1 {name=l66 lab=VDDP}
C {lab_pin.sym} 1500 650 0 1 {name=l67 lab=SN}
C {lab_pin.sym} 1500 620 0 1 {name=l68 lab=VDDP}
T {local NOR of the two enables} 1520 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 620 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 620 0 0 {name=l69 lab=SAEL}
C {lab_pin.sym} 1820 590 0 1 {name=l70 lab=SN}
C {lab_pin.sym} 1820 650 0 1 {name=l71 lab=SAEB}
C {lab_pin.sym} 1820 620 0 1 {name=l72 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 880 0 0 {name=l73 lab=SAEF}
C {lab_pin.sym} 220 850 0 1 {name=l74 lab=SAEB}
C {lab_pin.sym} 220 910 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 220 880 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 880 0 0 {name=l77 lab=SAEL}
C {lab_pin.sym} 540 850 0 1 {name=l78 lab=SAEB}
C {lab_pin.sym} 540 910 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 540 880 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 880 0 0 {name=l81 lab=SAEB}
C {lab_pin.sym} 860 850 0 1 {name=l82 lab=RAW}
C {lab_pin.sym} 860 910 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 860 880 0 1 {name=l84 lab=VSS}
T {clears OUT between reads, so a read of 0 needs no slew from the sink} 880 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 880 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 880 0 0 {name=l85 lab=SAEB}
C {lab_pin.sym} 1180 850 0 1 {name=l86 lab=VDDP}
C {lab_pin.sym} 1180 910 0 1 {name=l87 lab=SAEON}
C {lab_pin.sym} 1180 880 0 1 {name=l88 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 880 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 880 0 0 {name=l89 lab=SAEB}
C {lab_pin.sym} 1500 850 0 1 {name=l90 lab=SAEON}
C {lab_pin.sym} 1500 910 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1500 880 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 880 0 0 {name=l93 lab=SAEON}
C {lab_pin.sym} 1820 850 0 1 {name=l94 lab=Y}
C {lab_pin.sym} 1820 910 0 1 {name=l95 lab=X}
C {lab_pin.sym} 1820 880 0 1 {name=l96 lab=VDDP}
T {equalizes X and Y between reads; X otherwise stays low after a 1 and starts the next read resolved} 1840 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1140 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1140 0 0 {name=l97 lab=RAW}
C {lab_pin.sym} 220 1110 0 1 {name=l98 lab=VDDP}
C {lab_pin.sym} 220 1170 0 1 {name=l99 lab=RAWB}
C {lab_pin.sym} 220 1140 0 1 {name=l100 lab=VDDP}
T {output buffer: the slow low-power edge would clock a flop} 240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1140 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1140 0 0 {name=l101 lab=RAW}
C {lab_pin.sym} 540 1110 0 1 {name=l102 lab=RAWB}
C {lab_pin.sym} 540 1170 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 540 1140 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1140 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1140 0 0 {name=l105 lab=RAWB}
C {lab_pin.sym} 860 1110 0 1 {name=l106 lab=VDDP}
C {lab_pin.sym} 860 1170 0 1 {name=l107 lab=OUT}
C {lab_pin.sym} 860 1140 0 1 {name=l108 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1140 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1140 0 0 {name=l109 lab=RAWB}
C {lab_pin.sym} 1180 1110 0 1 {name=l110 lab=OUT}
C {lab_pin.sym} 1180 1170 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1180 1140 0 1 {name=l112 lab=VSS}
T {generated by cells/gen_analog_cells.py; edit the generator, not this file} -300 -200 0 0 0.2 0.2 {}
