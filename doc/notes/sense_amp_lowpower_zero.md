# Low-power reads of 0 too slow in the whole macro

## Symptom
The first pattern run of the whole macro at tt read every word correctly in fast mode, but the low-power reads that turned a Q bit from 1 to 0 took 7.4 ns at first and longer with each read, until from the twelfth low-power read on they missed the end of the read (20 errors; access_lowpower_ns 183). Reads that turned a bit from 0 to 1 took 4.1 to 5.4 ns.

## Cause
OUT is pulled up by M8 and pulled down only by the tracking sink, which runs at a quarter of the tail current: 2.5 uA in fast mode but 0.25 uA in low-power mode. Between reads SAE is low, X floats near VDDP and M8 is nearly off, so OUT had to be discharged by 0.25 uA through its own and the latch's capacitance. That takes tens of nanoseconds, and the low-power bias line drifted down over the run, which made it slower still.

## Fix
OUT now returns to zero between reads. A local SAE inverter (M13, M14) drives M15, which clears OUT while SAE is low, so a read of 0 needs no slew at all. M16, in series with the drain of M8, disconnects the output PMOS over the same time, because X floats near VDDP - |V_TP| with the tail off and M8 would otherwise fight M15.

Two earlier forms were tried in whole-macro runs and dropped. M15 alone read correctly, but M8 conducted against it in every cycle and the read energy rose from 1.98 to 2.50 pJ. A PMOS that held X at VDDP while SAE was low removed that current, but the energy run then took about four times as long in ngspice.

A copy of the column testbench in low-power mode (four writes and nine reads of one cell, 1s and 0s in turn, 20 ns a read) read every bit right at all five corners with the present sizes, and a read of 1 took OUT to 0.6 V 0.8 to 3.8 ns after SAE (5.6 to 7.7 ns on the first read, the first access after the write that follows the operating point). The copy took about the same CPU time with and without the change.

A read of 1 after a read of 1 now pulls Q low at the start of the read until OUT rises again (0.8 to 2.4 ns after SAE in the low-power column runs above), because the latch opens on a cleared OUT. Q is specified only from the access time on, so this costs a little energy on such reads but no function.
