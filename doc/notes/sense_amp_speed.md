# Slow sense enable to output

## Cause
With the first sizes OUT moved about 2.4 ns after SAE at tt, and the first read of the column testbench failed at ss. Three things added up. While SAE is low the tail nodes float up (CS near 0.75 V, T near 0.6 V, SW near 0.5 V), and when SAE rises the falling source and drain of the 10 um tail device pull VBN down by about 60 mV through its overlap capacitance. VBN sits behind the 0.5 um line select device and the line decap is restored by the 0.5 uA diode only, so the tail ran at a fraction of its 10 uA for more than 2 ns. The large pair and mirror (8 and 4 um^2) then loaded CS, X and Y, and the 0.15/10 um pull-down made OUT slow.

## Fix
M12, a 7/0.13 um NMOS with its gate on VBN and its source and drain on SAE, gives VBN back about the charge that the tail draws when SAE rises. The pair is now 4/0.5 um (two fingers) and the mirror 1/0.25 um, and the output stage is the tracking stage described in the common-mode note. The measured times from SAE to OUT at VDDP/2 are below.

| case | time |
|---|---|
| column testbench read of a 1, ss 1.08 V 0 C, 0.71 V split | 1.24 ns |
| 50 mV at VPRE, fast, ss 1.08 V 0 C | 1.72 ns |
| 50 mV at VPRE, low power, ss 1.08 V 0 C | 8.6 ns |

The read of a 0 leaves OUT below 0.1 V at the SAE edge, so no glitch reaches the latch.

## Open
Fast mode misses 1.2 ns at ss, mostly in the first 0.7 ns, while the tail discharges CS and T. The offset sigma rose to 5.2 mV (fast) and 5.9 mV (low power) over 20 samples, above the 5 mV aimed for. The mirror is the main part of that.
