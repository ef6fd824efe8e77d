# Start-up rows that can fail

The start-up bench used to time the settling of the tail current and VPRE only, so a bias that never started passed at once. It now also prints the final tail current of the selected mode and VPRE, and the project's rows bound them: the fast tail within 5 to 20 uA (twice its 10 uA design value either way), the low-power tail within 0.5 to 3 uA, VPRE above 0.55 V and at least 100 mV below VDDP. A dead bias leaves the tails near zero and VPRE at 0 V or at VDDP.

The low-power bound was first 2 uA. Before it landed, the start-up bench at every corner gave 1.15 uA (fs) to 2.15 uA (ff), because the low-power diode runs at a tenth of the fast diode's density and its current follows the corner more steeply. The bound is now three times the design value, which still catches a bias that runs away.

## The start-up injector removed
With sa_bias's injector M5 disconnected (its gate on VSS) in a copy of the project, the start-up bench at every corner, both modes and both ramps gave:

| row | with the injector | without it |
|---|---|---|
| bias_startup, worst | 915 ns (ff, 10 us ramp) | 1127 ns (ss, 10 ns ramp), missed |
| bias_startup_lowpower, worst | 998 ns (ss, 10 ns ramp) | 1234 ns (ss, 10 ns ramp), missed |
| final tail currents | within bounds | within bounds |

The self-biased loop still starts without the injector, from leakage and the weak pull-up, but at ss it takes longer than the 1 us wake time, and the settling rows catch it there. The current bounds would catch a loop that stays off, which this run did not produce.
