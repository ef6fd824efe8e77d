# Slow start-up of the fast tail line

## Cause
The fast and low-power bias lines first carried about 1 pF each. The fast diode is fed with 0.5 uA, so the line needs about 0.7 us to charge, and the tail current settled 1114 ns after VDDP passed 90% (tt, 10 ns ramp).

## Fix
Both line decaps were reduced to 16 x 16 um and the VBC decap to 12 x 12 um. Settling is now 546 ns at tt, 802 ns at ss and 556 ns at sf for the 10 ns ramp. For the 10 us ramp the figure is about 890 ns at every corner run, because VDDP still rises for 1 us after it passes 90% and VPRE follows it.

## After the replica was matched to the new pair and mirror
VPRE now settles about 90 mV higher, and the Miller capacitor of the VPRE loop was reduced to keep its slew within budget. The startup testbench gives the times below (ns from VDDP at 90%).

| corner | 10 ns ramp | 10 us ramp | replica feed V_DS |
|---|---|---|---|
| tt 1.20 V 27 C | 540 | 906 | 245 mV |
| ss 1.08 V 0 C | 843 | 904 | 231 mV |
| ff 1.32 V 70 C | 355 | 915 | 254 mV |
| sf 1.08 V 70 C | 558 | 895 | 206 mV |
| fs 1.08 V 0 C | 593 | 900 | 277 mV |

The 10 us ramp is set by VDDP itself. VPRE follows VDDP almost one to one, so it is within 10 mV of its final value only about 920 ns after VDDP passes 90%.
