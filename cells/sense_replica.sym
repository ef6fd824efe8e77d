v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -76.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=INP dir=in}
L 4 -150 -60 -130 -60 {}
T {INP} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=INN dir=in}
L 4 -150 -40 -130 -40 {}
T {INN} -125 -44 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=OUT dir=out}
L 4 130 -60 150 -60 {}
T {OUT} 125 -64 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=SAEF dir=in}
L 4 -150 -20 -130 -20 {}
T {SAEF} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=SAEL dir=in}
L 4 -150 0 -130 0 {}
T {SAEL} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VBNF dir=in}
L 4 -150 20 -130 20 {}
T {VBNF} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VBNL dir=in}
L 4 -150 40 -130 40 {}
T {VBNL} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VBC dir=in}
L 4 -150 60 -130 60 {}
T {VBC} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VDDP dir=inout}
L 7 130 -40 150 -40 {}
T {VDDP} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VSS dir=inout}
L 7 130 -20 150 -20 {}
T {VSS} 125 -24 0 1 0.2 0.2 {}
