# Whole-macro runs stopped on the isolated p-well diode

## Symptom
With the macro benches at reltol 2e-3, the pattern bench stopped with "timestep too small" at ss (193 ns), sf (358 ns) and fs (56 ns), and the standby bench at ss during the first read after wake. Each time ngspice named the inner diode of the isolbox under vpre_gen's stacked replica NMOS (xvpre.xd1).

## Cause
The isolbox's p-well to deep n-well diode sits on the replica node NR, a high-impedance node that follows VDDP. At the clock edge of an access VDDP steps by a few tens of millivolts, and at the looser tolerance the Newton iterations on that diode did not converge before the step fell below ngspice's floor. The same 80 ns window of the fs deck ran through at reltol 1e-3 with about the same number of iterations.

## Fix
The whole-macro benches run at reltol 1e-3, with abstol at 0.1 nA, vntol at 0.1 mV and trtol at 10, all typed out by bench/gen_benches.py. The isolated well stays in the schematic, because the replica's body tie depends on it.
