# Low-power reads of 0 too slow in the whole macro

## Symptom
The first pattern run of the whole macro at tt read every word correctly in fast mode, but the low-power reads that turned a Q bit from 1 to 0 took 7.4 ns at first and longer with each read, until from the twelfth low-power read on they missed the end of the read (20 errors; access_lowpower_ns 183). Reads that turned a bit from 0 to 1 took 4.1 to 5.4 ns.

## Cause
OUT is pulled up by M8 and pulled down only by the tracking sink, which runs at a quarter of the tail current: 2.5 uA in fast mode but 0.25 uA in low-power mode. Between reads SAE is low, X floats near VDDP and M8 is nearly off, so OUT had to be discharged by 0.25 uA through its own and the latch's capacitance. That takes tens of nanoseconds, and the low-power bias line drifted down over the run, which made it slower still.

## Fix
M15 clears OUT while SAE is low (through a local SAE inverter, M13 and M14), so a read of 0 needs no slew at all, and M16 holds X at VDDP while SAE is low, which keeps M8 off. The first try had M15 without M16: the pattern was right, but M8, half on with X floating, fought M15 in every cycle and the read energy rose from 1.98 to 2.50 pJ. With M16 the two never conduct together. Neither device acts while SAE is high, so the offset and common-mode benches are unchanged.
