# VPRE loop margin at the bleed current

## Cause
With a 0.5 pF Miller capacitor and a 1 uA OTA tail, the loop had 32 deg of phase margin at the lightest load (2 uA bleed only). The pass device's transconductance, and with it the output pole, falls with its current, while the OTA's unity-gain frequency stays fixed.

## Fix
The Miller capacitor was raised to about 1.4 pF (cap_cmim 30 x 30 um) and the OTA tail halved to 0.5 uA. The vpre_loop testbench now gives 57 to 79 deg over its four loads at tt, 62 deg at ss and 57 deg at sf at the lightest load.
