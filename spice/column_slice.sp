* one data bit: precharge on four columns, 4:1 mux, write driver, sense amplifier and latch
.subckt column_slice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ PRE_B VPRE D WDE SAEF SAEL LAT_EN VBNF VBNL VBC Q VDDP VSS

* precharge and equalize
Xpre0 BL0 BLB0 PRE_B VPRE VDDP precharge
Xpre1 BL1 BLB1 PRE_B VPRE VDDP precharge
Xpre2 BL2 BLB2 PRE_B VPRE VDDP precharge
Xpre3 BL3 BLB3 PRE_B VPRE VDDP precharge

* column select
Xmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 DL DLB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDDP VSS
+ column_mux
* route from the drawn mux to the write driver and sense amplifier; the wiring inside the mux
* and the amplifier comes with their extracted netlists
Cwire_dl DL VSS 8f
Cwire_dlb DLB VSS 8f

* write, sense and hold
Xwrite DL DLB D WDE VPRE VDDP VSS write_driver
Xsense DL DLB SENSE_OUT SAEF SAEL VBNF VBNL VBC VDDP VSS sense_amp
Xlatch SENSE_OUT LAT_EN Q VDDP VSS data_latch
.ends column_slice
