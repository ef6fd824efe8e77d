# Whole-macro runs stopped on the isolated p-well diode

## Symptom
The pattern bench stopped with "timestep too small" at ss (193 ns), sf (358 ns) and fs (56 ns) at reltol 2e-3, and at tt (448 ns) and sf (628 ns) at reltol 1e-3. The standby bench stopped the same way at ss during the first read after wake. Each time ngspice named the inner diode of the isolbox under vpre_gen's stacked replica NMOS (xvpre.xd1, p-well to deep n-well).

## Cause
The isolbox had its n-well terminal on VDDP and its p-well on the replica node NR. VDDP steps by tens of millivolts at every clock edge of an access, so the bias of that diode moved at every edge, and its kit model (a steep breakdown term behind a 500 kOhm series resistance) stalled the Newton iterations whenever the rest of the circuit was also hard to converge.

## Fix
The isolbox's n-well now sits on NR as well, so the p-well to n-well junction has no bias at all and only the n-well to substrate junction is left, reverse biased by NR. The isolation and the body tie of the replica NMOS are unchanged. The failing tt window (0 to 470 ns) then ran through at reltol 1e-3. The whole-macro benches stay at reltol 1e-3, with abstol at 0.1 nA, vntol at 0.1 mV and trtol at 10.
