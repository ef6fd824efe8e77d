# Column mux on-resistance at VPRE

The first column mux used 1 um NMOS and 1 um PMOS in every transmission gate. Its on-resistance at VPRE (0.75 V, data line 10 mV below the bitline, VDDP 1.05 V) was 8.4 kOhm at ss 0 C, against the budget of 5 kOhm.

| corner | 1 um PMOS | 2.4 um PMOS |
|---|---|---|
| ss 1.08 V 0 C | 8.4 kOhm | 3.5 kOhm |
| fs 1.08 V 0 C | 6.8 kOhm | 2.8 kOhm |
| tt 1.08 V 0 C | 5.7 kOhm | 2.4 kOhm |

The cause is that the NMOS carries almost nothing at VPRE. With its gate at VDDP and its source near 0.75 V it sees about 0.3 V of gate drive, below its threshold at ss and 0 C, so the PMOS alone sets the resistance. The PMOS was widened to 2.4 um (two fingers). The NMOS stays at 1 um because it only has to carry the write towards 0 V, where it has full gate drive.
