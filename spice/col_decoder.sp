* Pomra column decoder: 2-to-4 mux selects, true and complement

.subckt col_decoder CA0 CA1 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDDP VSS
Xia0 CA0 CA0B VDDP VSS inv
Xia1 CA1 CA1B VDDP VSS inv

Xsel0n CA0B CA1B SELB0 VDDP VSS nand2
Xsel1n CA0  CA1B SELB1 VDDP VSS nand2
Xsel2n CA0B CA1  SELB2 VDDP VSS nand2
Xsel3n CA0  CA1  SELB3 VDDP VSS nand2
Xsel0i SELB0 SEL0 VDDP VSS inv
Xsel1i SELB1 SEL1 VDDP VSS inv
Xsel2i SELB2 SEL2 VDDP VSS inv
Xsel3i SELB3 SEL3 VDDP VSS inv
.ends col_decoder
