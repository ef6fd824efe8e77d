# Slow sense enable to output

## Cause
With the first sizes OUT moved about 2.4 ns after SAE at tt, and the first read of the column testbench failed at ss. Three things added up. While SAE is low the tail nodes float up (CS near 0.75 V, T near 0.6 V, SW near 0.5 V), and when SAE rises the falling source and drain of the 10 um tail device pull VBN down by about 60 mV through its overlap capacitance. VBN sits behind the 0.5 um line select device and the line decap is restored by the 0.5 uA diode only, so the tail ran at a fraction of its 10 uA for more than 2 ns. The large pair and mirror (8 and 4 um^2) then loaded CS, X and Y, and the 0.15/10 um pull-down made OUT slow.

## Fix
M12, a 7/0.13 um NMOS with its gate on VBN and its source and drain on SAE, gives VBN back about the charge that the tail draws when SAE rises. (It was later turned round, gate on SAE and source and drain on VBN at 5.7 um, for the same charge; see the note on testbench failures.) The pair is now 4/0.5 um (two fingers) and the mirror 1/0.25 um, and the output stage is the tracking stage described in the common-mode note. The measured times from SAE to OUT at VDDP/2 are below.

| case | time |
|---|---|
| column testbench read of a 1, ss 1.08 V 0 C, 0.71 V split | 1.24 ns |
| 50 mV at VPRE, fast, ss 1.08 V 0 C | 1.72 ns |
| 50 mV at VPRE, low power, ss 1.08 V 0 C | 8.6 ns |

The read of a 0 leaves OUT below 0.1 V at the SAE edge, so no glitch reaches the latch.

## Mirror widened for the saturation window
The mirror was later widened to 4/0.25 um to open the saturation window (see the note on the saturation window), with the output PMOS at half of M3 and the sink at a quarter of the tail. The smaller output stage more than pays for the larger mirror in fast mode. In low-power mode the larger X node costs about 1 ns on a small input, which leaves the 50 mV case just inside the 9 ns of the low-power budget.

| case | before | now |
|---|---|---|
| column testbench read of a 1, ss 1.08 V 0 C | 1.24 ns | 1.05 ns |
| column testbench read of a 1, tt 1.20 V 27 C | 1.29 ns | 1.24 ns |
| column testbench read of a 1, fs 1.08 V 0 C | 1.41 ns | 1.31 ns |
| 50 mV at VPRE, fast, ss 1.08 V 0 C | 1.60 ns | 1.35 ns |
| 50 mV at VPRE, low power, ss 1.08 V 0 C | 7.8 ns | 8.8 ns |

The 50 mV figures come from the offset testbench's circuit with SAE pulsed through 300 Ohm onto 30 fF. They differ from the table above, which used a different source for SAE.

## Open
The low-power read of a small input at ss is within 0.2 ns of its budget. Over 100 samples the offset sigma is now 4.1 to 4.4 mV in both modes at every corner.
