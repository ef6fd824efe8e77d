* Pomra top level: 256-bit SRAM macro, 64 words of 4 bits

.subckt pomra CLK RST_N CE WE LP SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 READY
+ VDD VSS

* power switch and sleep control, always-on domain
Xsleep SLEEP RST_N HG CLAMP VDD VSS sleep_ctrl
Xheader HG VDD VDDP VSS header

* sequencer, standard cells on VDDP
Xseq CLK RST_N CE WE LP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RESOLVED
+ RA0 RA1 RA2 RA3 CA0 CA1 DW0 DW1 DW2 DW3 PRE_B WL_EN WDE SAEF SAEL LAT_EN READY
+ VDDP VSS sequencer

* decoders
Xrow RA0 RA1 RA2 RA3 WL_EN CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDP VSS row_decoder
Xcol CA0 CA1 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDDP VSS col_decoder

* sense bias and precharge level
Xbias VBNF VBNL VBC VBO VDDP VSS sa_bias
Xvpre VBO VPRE VDDP VSS vpre_gen

* replica amplifier on the same bias lines, timing the data latches
Xreplica VPRE VPRE RESOLVED SAEF SAEL VBNF VBNL VBC VDDP VSS sense_replica

* array
Xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS array

* one slice a data bit; bit b of mux column k sits in array column 4k + b,
* so a word's bits are four columns apart
Xbit0 BL0 BL4 BL8 BL12 BLB0 BLB4 BLB8 BLB12 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ PRE_B VPRE DW0 WDE SAEF SAEL LAT_EN VBNF VBNL VBC Q0 VDDP VSS column_slice
Xbit1 BL1 BL5 BL9 BL13 BLB1 BLB5 BLB9 BLB13 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ PRE_B VPRE DW1 WDE SAEF SAEL LAT_EN VBNF VBNL VBC Q1 VDDP VSS column_slice
Xbit2 BL2 BL6 BL10 BL14 BLB2 BLB6 BLB10 BLB14 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ PRE_B VPRE DW2 WDE SAEF SAEL LAT_EN VBNF VBNL VBC Q2 VDDP VSS column_slice
Xbit3 BL3 BL7 BL11 BL15 BLB3 BLB7 BLB11 BLB15 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ PRE_B VPRE DW3 WDE SAEF SAEL LAT_EN VBNF VBNL VBC Q3 VDDP VSS column_slice

* lines across the four slices, about 40 um each
Cwire_pre_b PRE_B VSS 30f
Cwire_saef SAEF VSS 30f
Cwire_sael SAEL VSS 30f
Cwire_resolved RESOLVED VSS 5f
Cwire_lat_en LAT_EN VSS 8f
Cwire_wde WDE VSS 8f
Cwire_sel0 SEL0 VSS 8f
Cwire_sel1 SEL1 VSS 8f
Cwire_sel2 SEL2 VSS 8f
Cwire_sel3 SEL3 VSS 8f
Cwire_selb0 SELB0 VSS 8f
Cwire_selb1 SELB1 VSS 8f
Cwire_selb2 SELB2 VSS 8f
Cwire_selb3 SELB3 VSS 8f
Cwire_vbnf VBNF VSS 8f
Cwire_vbnl VBNL VSS 8f
Cwire_vbc VBC VSS 8f
Cwire_vpre VPRE VSS 20f
.ends pomra
