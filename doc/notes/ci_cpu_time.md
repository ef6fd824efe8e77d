# CI over its CPU budget

CI must stay within 160 CPU minutes, so that a two-core machine finishes inside its 120 minutes. The CI run of commit 17c09a2 (clean clone, empty HOME, eight cores) took 235 CPU minutes and 47 minutes of wall time. Summed from the run folders' times with eight runs sharing the cores, the pattern's ten runs took about 152 minutes, the offset bench's 1,000 runs about 19, the two mirror faults' 1,000 reruns of it about 46, the wake runs 15 and the energy run 13.

The whole macro costs about 1.2 CPU seconds for every nanosecond simulated at tt. On the pattern's first 150 ns at tt (rusage in ngspice, four runs sharing the cores) there were 2,620 timepoints and 10,229 Newton iterations, and 78% of the time went into loading the devices, about 17 ms an iteration for 2,770 PSP devices (the sequencer 538 of them). The timepoints follow the circuit's edges: a maximum step of 1 ns instead of 0.1 ns removed only a quarter of them.

What was measured on that window, each against the same deck:

| change | CPU time | taken |
|---|---|---|
| reltol 2e-3 instead of 1e-3 | -15% (8,474 iterations) | no: ten signoff sim runs went through, but in the next CI run (commit 770b75f, with a lead read added to each half) both ff runs stopped with "timestep too small" at the sleep controller's internal node |
| method=trap | -12% | no: a pattern run stopped at 156 ns with trap before |
| no rshunt | none | no |
| bypass on or off | none (OSDI devices) | no |
| maximum step 1 ns | -4% | no |
| offset bench with noopiter | -10% on average, slower on some samples | no |

A low-power read in a burst now takes 3 cycles instead of 5, and the pattern's halves shrank from 756 ns to 611 ns. The CPU time of a half hardly fell, because the cycles taken out were idle ones, which cost little.

Grids of breakpoints, which the wake and slow-clock benches use to hold the step short around their reads while the rest runs at a long step, cost more than they looked. ngspice cuts its step to a tenth of the gap to the next breakpoint at each one and then at most doubles it, so a breakpoint every 0.1 ns gave about five timepoints each. Breakpoints 0.25 ns apart hold the step under 0.1 ns with four timepoints between them, and the wake run fell from about 5 to about 3.5 CPU minutes. The start-up runs use a 5 ns step bound on the 10 us ramp instead of 1 ns, and the fast-mode rows share their runs, which took that bench from about 9 to under 3 CPU minutes.

What is left would need the pattern itself to cost less per nanosecond: the sequencer's next-state logic through d_cosim takes out only a few gates of this sequencer, whose outputs come straight from its flops and gates. The remaining miss is stated with each CI run's figure.
