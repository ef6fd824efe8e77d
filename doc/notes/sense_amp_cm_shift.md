# Common-mode shift at sf in fast mode

## Cause
The output inverter had a fixed trip at or above the low-power balanced output, about 80 to 120 mV above the fast-mode balanced output. The mirror-loaded pair has a differential gain of only about 12, so fast mode carried a systematic offset of 8 to 15 mV. That gain changes with the pair's V_DS when the common mode drops, so the systematic offset moved by 1.55 mV at sf, 1.08 V, 70 C (limit 1 mV).

## Fix
The output stage is now a PMOS that copies the mirror diode at half its size (M8), loaded by a cascoded NMOS sink on VBN and VBC at a quarter of the tail's size (M9, M10). The sink follows the tail current in both modes, so the stage trips where X equals the balanced mirror output in either mode and the systematic offset is gone rather than carried. M11 repeats the drop of the SAE switch under the sink, because the tail sees that drop and the sink would otherwise run about 7% hot. The cm_shift testbench now gives the following offset shifts (mV), with the mirror and replica of the saturation-window note.

| corner | fast | low power |
|---|---|---|
| tt 1.20 V 27 C | 0.14 | 0.14 |
| ss 1.08 V 0 C | 0.14 | 0.13 |
| ff 1.32 V 70 C | 0.16 | 0.17 |
| sf 1.08 V 70 C | 0.20 | 0.18 |
| fs 1.08 V 0 C | 0.11 | 0.10 |

The sink draws up to 2.5 uA (fast) or 0.25 uA (low power) only while SAE is high and OUT is high. While SAE is low the tail is off, and M16, added later (see the note on low-power reads of 0), cuts M8 off too, because X then floats only near VDDP - |V_TP| and M8 is not fully off.

## Saturation
The cascode was out of saturation at the low common mode at ss and sf. The window has since been widened and VPRE recentred, as the note on the saturation window describes, and every device now keeps at least 9 mV at both ends in both modes.
