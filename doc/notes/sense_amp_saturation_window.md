# Saturation window of the sense amplifier

## Cause
With the first replica and the 1/0.25 um mirror, the cascode fell out of saturation at the low common mode (VPRE - 100 mV) at ss (-52 mV fast, -32 mV low power) and sf (-72 mV, -49 mV), and the tail sat at 0 mV at fs. Two things added up.

The window was too narrow. Its width is VDDP - V_SG3 - V_DSsat1 - V_DSsat5 - V_DS6 - V_switch, and at ss in fast mode the 1/0.25 um mirror took 0.62 V of V_SG, leaving about 60 mV for a drop of 100 mV. The model's V_DSsat does not fall much below 0.10 V at 0 C (0.13 V at 70 C) even in weak inversion, so widening the pair, cascode or tail gains only 5 to 10 mV each.

VPRE also no longer tracked the pair. The replica still copied the first pair and mirror at 1 um length, and a PMOS at 1 um needs about 50 mV less V_SG than one at 0.25 um at the same density.

## Fix
The mirror is now 4/0.25 um (two fingers, W/L 16), which lowers V_SG3 by about 100 mV at every corner. The output PMOS M8 is half of M3 (2/0.25 um) and the sink a quarter of the tail (M9 and M10 2.5/0.5 um, M11 0.5/0.13 um), so the stage still trips at the balanced X while X carries less load and the sink draws half the current it did.

The replica now matches the current devices. M1 is 0.5/0.25 um at 0.75 uA, the mirror's fast-mode density at its length. M2 is 2.2/0.5 um (two fingers) at 0.25 uA, the pair's length at 1/12 of its density, and keeps its isolated p-well with the body on its source. In the cascode bias M18 was lengthened from 6 to 6.5 um, which raises the tail's V_DS by about 7 mV and lifts fs from 3 to 9 mV.

V_DS - V_DSsat without mismatch, fast / low power, in mV. The pair is taken at VPRE from the offset testbench and the cascode and tail at VPRE - 100 mV from the cm_shift testbench.

| corner | VPRE | pair at VPRE | cascode at VPRE - 100 mV | tail at VPRE - 100 mV |
|---|---|---|---|---|
| tt 1.20 V 27 C | 0.924 V | 54 / 90 | 158 / 174 | 36 / 126 |
| ss 1.08 V 0 C | 0.814 V | 44 / 81 | 23 / 42 | 29 / 122 |
| ff 1.32 V 70 C | 1.038 V | 60 / 96 | 275 / 292 | 56 / 147 |
| sf 1.08 V 70 C | 0.844 V | 38 / 80 | 19 / 41 | 57 / 163 |
| fs 1.08 V 0 C | 0.771 V | 44 / 73 | 90 / 103 | 9 / 86 |

Over 100 mismatch samples the pair's margin at VPRE stays positive in every sample at every corner (worst 16 mV at sf, fast). The offset sigma fell to between 4.1 and 4.4 mV because the larger mirror matches better. The offset shift for the 100 mV drop is 0.10 to 0.20 mV.

## Side effects
VPRE is 80 to 120 mV higher than before at every corner, because the window's upper edge moved up with the mirror. Each bitline that a read discharges is restored through a larger swing, so the read energy grows by roughly 12% of its bitline share (about 0.05 pJ at tt). A replica that tracked the lower edge would give a lower VPRE at tt and ff, where the window is wide.

The slower start of a higher VPRE took the 10 ns ramp at ss to 1095 ns. The Miller capacitor was reduced to 26 x 26 um so that VPRE slews faster. The vpre_loop and startup notes give the new figures.

The systematic offset is now -0.4 to -1.1 mV (it was under 0.5 mV), from the scaled copy in the output stage.

## Open
The tail has only 9 mV at fs in fast mode, and under mismatch its worst sample reaches -17 mV. The cascode bias puts the tail about 50 mV higher at 70 C than at 0 C, and a further 20 mV higher at ss than at fs. Raising it further would take the spare from the cascode at ss and sf, which now have 19 to 23 mV.
