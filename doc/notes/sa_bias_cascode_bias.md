# Cascode bias left the tail in triode

## Cause
The first cut of sa_bias made VBC from a single long NMOS diode (0.15/3 um) fed with 0.25 uA. In weak and moderate inversion a density step of that size raises the gate voltage by only 50 to 100 mV, and a long device tracks the short cascode poorly across corners. The tail came out at V_DS - V_DSsat of -37 mV at tt in fast mode, and the margin moved by more than 100 mV between ss and fs.

## Fix
VBC is now a diode at the cascode's length (0.15/0.5 um) stacked on a long device in triode (0.15/6 um) whose gate is also on VBC, so the triode drop sets the tail's V_DS. Fast mode now gives a tail margin of 26 mV (ss), 31 mV (tt) and 51 mV (sf) in the offset testbench, still short of the 50 mV aimed for at tt and ss.

## Open
The triode device is now 0.15/6.5 um. At VPRE - 100 mV in fast mode the tail keeps 9 mV (fs), 29 mV (ss), 36 mV (tt), 56 mV (ff) and 57 mV (sf). The stack tracks the tail's V_DSsat poorly over temperature and between fs and ss, so fs sets the level and sf carries about 40 mV more than it needs. Under mismatch the tail at fs reaches -17 mV in its worst of 100 samples.
