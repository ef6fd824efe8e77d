* Pomra row decoder: two 2-to-4 predecoders, a NAND2 per row and the wordline drivers

.subckt row_decoder RA0 RA1 RA2 RA3 WL_EN CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDP VSS

* address complements
Xia0 RA0 RA0B VDDP VSS inv
Xia1 RA1 RA1B VDDP VSS inv
Xia2 RA2 RA2B VDDP VSS inv
Xia3 RA3 RA3B VDDP VSS inv

* low predecoder, RA1:RA0, gated by WL_EN
Xlow0n RA0B RA1B LOWN0 VDDP VSS nand2
Xlow1n RA0  RA1B LOWN1 VDDP VSS nand2
Xlow2n RA0B RA1  LOWN2 VDDP VSS nand2
Xlow3n RA0  RA1  LOWN3 VDDP VSS nand2
Xlow0i LOWN0 LOWD0 VDDP VSS inv
Xlow1i LOWN1 LOWD1 VDDP VSS inv
Xlow2i LOWN2 LOWD2 VDDP VSS inv
Xlow3i LOWN3 LOWD3 VDDP VSS inv
Xlow0g LOWD0 WL_EN LOWG0 VDDP VSS nand2
Xlow1g LOWD1 WL_EN LOWG1 VDDP VSS nand2
Xlow2g LOWD2 WL_EN LOWG2 VDDP VSS nand2
Xlow3g LOWD3 WL_EN LOWG3 VDDP VSS nand2
Xlow0o LOWG0 LOW0 VDDP VSS inv
Xlow1o LOWG1 LOW1 VDDP VSS inv
Xlow2o LOWG2 LOW2 VDDP VSS inv
Xlow3o LOWG3 LOW3 VDDP VSS inv

* high predecoder, RA3:RA2
Xhigh0n RA2B RA3B HIGHN0 VDDP VSS nand2
Xhigh1n RA2  RA3B HIGHN1 VDDP VSS nand2
Xhigh2n RA2B RA3  HIGHN2 VDDP VSS nand2
Xhigh3n RA2  RA3  HIGHN3 VDDP VSS nand2
Xhigh0o HIGHN0 HIGH0 VDDP VSS inv
Xhigh1o HIGHN1 HIGH1 VDDP VSS inv
Xhigh2o HIGHN2 HIGH2 VDDP VSS inv
Xhigh3o HIGHN3 HIGH3 VDDP VSS inv

* predecoded lines run along the 16 rows, 32 um each
Cwire_low0 LOW0 VSS 6f
Cwire_low1 LOW1 VSS 6f
Cwire_low2 LOW2 VSS 6f
Cwire_low3 LOW3 VSS 6f
Cwire_high0 HIGH0 VSS 6f
Cwire_high1 HIGH1 VSS 6f
Cwire_high2 HIGH2 VSS 6f
Cwire_high3 HIGH3 VSS 6f

* row r = 4 * high + low
Xrow0 HIGH0 LOW0 WLB0 VDDP VSS nand2
Xrow1 HIGH0 LOW1 WLB1 VDDP VSS nand2
Xrow2 HIGH0 LOW2 WLB2 VDDP VSS nand2
Xrow3 HIGH0 LOW3 WLB3 VDDP VSS nand2
Xrow4 HIGH1 LOW0 WLB4 VDDP VSS nand2
Xrow5 HIGH1 LOW1 WLB5 VDDP VSS nand2
Xrow6 HIGH1 LOW2 WLB6 VDDP VSS nand2
Xrow7 HIGH1 LOW3 WLB7 VDDP VSS nand2
Xrow8 HIGH2 LOW0 WLB8 VDDP VSS nand2
Xrow9 HIGH2 LOW1 WLB9 VDDP VSS nand2
Xrow10 HIGH2 LOW2 WLB10 VDDP VSS nand2
Xrow11 HIGH2 LOW3 WLB11 VDDP VSS nand2
Xrow12 HIGH3 LOW0 WLB12 VDDP VSS nand2
Xrow13 HIGH3 LOW1 WLB13 VDDP VSS nand2
Xrow14 HIGH3 LOW2 WLB14 VDDP VSS nand2
Xrow15 HIGH3 LOW3 WLB15 VDDP VSS nand2

* wordline drivers
Xwl0 WLB0 WL0 CLAMP VDDP VSS wl_driver
Xwl1 WLB1 WL1 CLAMP VDDP VSS wl_driver
Xwl2 WLB2 WL2 CLAMP VDDP VSS wl_driver
Xwl3 WLB3 WL3 CLAMP VDDP VSS wl_driver
Xwl4 WLB4 WL4 CLAMP VDDP VSS wl_driver
Xwl5 WLB5 WL5 CLAMP VDDP VSS wl_driver
Xwl6 WLB6 WL6 CLAMP VDDP VSS wl_driver
Xwl7 WLB7 WL7 CLAMP VDDP VSS wl_driver
Xwl8 WLB8 WL8 CLAMP VDDP VSS wl_driver
Xwl9 WLB9 WL9 CLAMP VDDP VSS wl_driver
Xwl10 WLB10 WL10 CLAMP VDDP VSS wl_driver
Xwl11 WLB11 WL11 CLAMP VDDP VSS wl_driver
Xwl12 WLB12 WL12 CLAMP VDDP VSS wl_driver
Xwl13 WLB13 WL13 CLAMP VDDP VSS wl_driver
Xwl14 WLB14 WL14 CLAMP VDDP VSS wl_driver
Xwl15 WLB15 WL15 CLAMP VDDP VSS wl_driver
.ends row_decoder
