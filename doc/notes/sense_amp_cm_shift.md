# Common-mode shift at sf in fast mode (open)

## Cause
The output inverter trips at or above the balanced output in low-power mode, about 80 to 120 mV above the fast-mode balanced output. The mirror-loaded pair has a differential gain of only about 12 at L = 1 um (the sg13_lv devices have an Early voltage near 1.5 V there), so fast mode carries a systematic offset of 8 to 15 mV. The gain changes with the pair's V_DS when the common mode drops, and the systematic offset moves by 1.55 mV at sf, 1.08 V, 70 C (limit 1 mV). At tt and ss it moves by 0.93 and 0.83 mV.

## Possible fixes
A longer pair and mirror raise the gain (at the cost of gate load on the data lines), or the trip can sit closer to the fast-mode balance if the low-power output device keeps enough V_DS. Neither has been tried yet.
