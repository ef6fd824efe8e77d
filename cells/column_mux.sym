v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 147.5 -112.5 152.5 -107.5 {name=BL0 dir=inout}
L 7 130 -110 150 -110 {}
T {BL0} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=BL1 dir=inout}
L 7 130 -90 150 -90 {}
T {BL1} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=BL2 dir=inout}
L 7 130 -70 150 -70 {}
T {BL2} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=BL3 dir=inout}
L 7 130 -50 150 -50 {}
T {BL3} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=BLB0 dir=inout}
L 7 130 -30 150 -30 {}
T {BLB0} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=BLB1 dir=inout}
L 7 130 -10 150 -10 {}
T {BLB1} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=BLB2 dir=inout}
L 7 130 10 150 10 {}
T {BLB2} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=BLB3 dir=inout}
L 7 130 30 150 30 {}
T {BLB3} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=DL dir=inout}
L 7 130 50 150 50 {}
T {DL} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=DLB dir=inout}
L 7 130 70 150 70 {}
T {DLB} 125 66 0 1 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=SEL0 dir=in}
L 4 -150 -110 -130 -110 {}
T {SEL0} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=SEL1 dir=in}
L 4 -150 -90 -130 -90 {}
T {SEL1} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=SEL2 dir=in}
L 4 -150 -70 -130 -70 {}
T {SEL2} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=SEL3 dir=in}
L 4 -150 -50 -130 -50 {}
T {SEL3} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=SELB0 dir=in}
L 4 -150 -30 -130 -30 {}
T {SELB0} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=SELB1 dir=in}
L 4 -150 -10 -130 -10 {}
T {SELB1} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=SELB2 dir=in}
L 4 -150 10 -130 10 {}
T {SELB2} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=SELB3 dir=in}
L 4 -150 30 -130 30 {}
T {SELB3} -125 26 0 0 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=VDDP dir=inout}
L 7 130 90 150 90 {}
T {VDDP} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=VSS dir=inout}
L 7 130 110 150 110 {}
T {VSS} 125 106 0 1 0.2 0.2 {}
