# Whole-macro runs stopped on the isolated p-well diode

## Symptom
The pattern bench stopped with "timestep too small" at ss (193 ns), sf (358 ns) and fs (56 ns) at reltol 2e-3, and at tt (448 ns) and sf (628 ns) at reltol 1e-3. The standby bench stopped the same way at ss during the first read after wake. Each time ngspice named the inner diode of the isolbox under vpre_gen's stacked replica NMOS (xvpre.xd1, p-well to deep n-well).

## Cause
The isolbox had its n-well terminal on VDDP and its p-well on the replica node NR. VDDP steps by tens of millivolts at every clock edge of an access, so the bias of that diode moved at every edge, and its kit model (a steep breakdown term behind a 500 kOhm series resistance) stalled the Newton iterations whenever the rest of the circuit was also hard to converge.

## Fix
The isolbox's n-well now sits on NR as well, so the p-well to n-well junction has no bias at all and only the n-well to substrate junction is left, reverse biased by NR. The isolation and the body tie of the replica NMOS are unchanged. The failing tt window (0 to 470 ns) then ran through at reltol 1e-3. The whole-macro benches stay at reltol 1e-3, with abstol at 0.1 nA and vntol at 0.1 mV; trtol was 10 then and is back at the default of 7 (note on testbench failures).

## Second and third cases
With the n-well on NR, the standby bench still stopped at fs 29 ns after SLEEP fell, now on the n-well to substrate diode (xvpre.xd1.xdnwpsub.douter). That junction followed NR, which floats while VDDP ramps and the bias has not yet started. The same diode stopped a 20 ns transient-operating-point run and a plain transient of the pattern deck at ss within 3 ns.

The n-well was then put on the always-on VDD, so the n-well to substrate junction sat at a fixed 1.2 V. The standby bench at fs then woke and read back with 0 errors, but at ss it stopped 42 ns after SLEEP fell on the p-well to n-well diode (xvpre.xd1.xdpwdnw.dinner), which now moved with NR instead.

## Where it stands
Every tie of the isolbox leaves one of its junctions on NR, and each of them has stopped a whole-macro run. The schematic therefore leaves the isolbox out. M2 keeps its body on its source, which is what the isolation is for, and the well's junctions (femtoamperes of leakage and some 10 fF on a bias node) are left to the layout and its extraction, where the same model will come back. This stands in signoff/pending.
