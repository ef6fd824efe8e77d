# VPRE loop margin at the bleed current

## Cause
With a 0.5 pF Miller capacitor and a 1 uA OTA tail, the loop had 32 deg of phase margin at the lightest load (2 uA bleed only). The pass device's transconductance, and with it the output pole, falls with its current, while the OTA's unity-gain frequency stays fixed.

## Fix
The Miller capacitor was raised to about 1.4 pF (cap_cmim 30 x 30 um) and the OTA tail halved to 0.5 uA. The vpre_loop testbench now gives 57 to 79 deg over its four loads at tt, 62 deg at ss and 57 deg at sf at the lightest load.

## Capacitor reduced for start-up
When VPRE moved up by about 90 mV, its start-up at ss took 1095 ns, because the OTA slews the Miller capacitor with its 0.5 uA tail (about 0.36 V/us). The capacitor is now 26 x 26 um (about 1.0 pF). The lightest load still has 50 deg at ff and 54 deg at tt, and the heaviest 79 deg or more.

| corner | 2 nA | 2 nA, lines | 35 uA | 35 uA, lines |
|---|---|---|---|---|
| tt 1.20 V 27 C | 56.2 | 54.4 | 82.6 | 83.3 |
| ss 1.08 V 0 C | 62.0 | 60.7 | 85.8 | 87.0 |
| ff 1.32 V 70 C | 52.5 | 50.4 | 79.7 | 79.8 |
| sf 1.08 V 70 C | 56.9 | 55.1 | 83.3 | 84.0 |
| fs 1.08 V 0 C | 56.7 | 54.9 | 84.6 | 85.7 |
