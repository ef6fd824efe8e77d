v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=HG}
C {iopin.sym} 0 -100 0 1 {name=p2 lab=VDD}
C {iopin.sym} 0 100 0 1 {name=p3 lab=VDDP}
C {iopin.sym} 0 200 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -60 0 0 {name=M1 l=0.45u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l1 lab=HG}
C {lab_pin.sym} 120 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 240 60 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 240 90 0 1 {name=l6 lab=VSS}
T {thick oxide: 4.3 pA/um off at ff 70 C, about 3.4 nA for the whole device} 150 -110 0 0 0.2 0.2 {}
T {1.2 uA/um at 30 mV at ss 1.08 V 0 C, so 800 um gives 4 mV at the 0.17 mA read average and about 30 Ohm behind the decap; twice the 400 um first cut, for a stiffer VDDP at sense edges} 150 -90 0 0 0.2 0.2 {}
T {VDDP decap, about 5 pF: carries each access's charge peak} 280 50 0 0 0.2 0.2 {}
