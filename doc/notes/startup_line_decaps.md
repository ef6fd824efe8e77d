# Slow start-up of the fast tail line

## Cause
The fast and low-power bias lines first carried about 1 pF each. The fast diode is fed with 0.5 uA, so the line needs about 0.7 us to charge, and the tail current settled 1114 ns after VDDP passed 90% (tt, 10 ns ramp).

## Fix
Both line decaps were reduced to 16 x 16 um and the VBC decap to 12 x 12 um. Settling is now 546 ns at tt, 802 ns at ss and 556 ns at sf for the 10 ns ramp. For the 10 us ramp the figure is about 890 ns at every corner run, because VDDP still rises for 1 us after it passes 90% and VPRE follows it.
