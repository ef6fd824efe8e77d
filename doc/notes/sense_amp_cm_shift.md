# Common-mode shift at sf in fast mode

## Cause
The output inverter had a fixed trip at or above the low-power balanced output, about 80 to 120 mV above the fast-mode balanced output. The mirror-loaded pair has a differential gain of only about 12, so fast mode carried a systematic offset of 8 to 15 mV. That gain changes with the pair's V_DS when the common mode drops, so the systematic offset moved by 1.55 mV at sf, 1.08 V, 70 C (limit 1 mV).

## Fix
The output stage is now a PMOS that copies the mirror diode (M8, same size as M3) loaded by a cascoded NMOS sink on VBN and VBC at half the tail's size (M9, M10). The sink follows the tail current in both modes, so the stage trips where X equals the balanced mirror output in either mode and the systematic offset is gone rather than carried. M11 repeats the drop of the SAE switch under the sink, because the tail sees that drop and the sink would otherwise run about 7% hot. The cm_shift testbench now gives the following offset shifts (mV).

| corner | fast | low power |
|---|---|---|
| tt 1.20 V 27 C | 0.038 | 0.040 |
| ss 1.08 V 0 C | 0.036 | 0.023 |
| ff 1.32 V 70 C | 0.064 | 0.066 |
| sf 1.08 V 70 C | 0.093 | 0.059 |
| fs 1.08 V 0 C | 0.021 | 0.021 |

The sink draws up to 5 uA (fast) or 0.5 uA (low power) only while SAE is high and OUT is high. While SAE is low X sits near VDDP and M8 is off.

## Open
At the low common mode the cascode is still out of saturation at ss (-52 mV fast, -32 mV low power) and sf (-72 mV, -49 mV), while the pair keeps 110 mV. The shift no longer depends on it, but the window should be recentred by lowering VBC or raising VPRE once the pair's margin at the upper edge under mismatch is known (its worst of 20 samples is -11 mV at ss in fast mode).
