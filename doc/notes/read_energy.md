# Read energy over the limit in the first runs

## Cause
The first whole-macro energy run at tt drew 2.30 pJ a fast read against the 2 pJ limit. A copy of the energy testbench that put each block on its own supply showed where it went: the sequencer 1.10 pJ (with the PRE_B, SAE and address lines it drives), the bitline restore through vpre_gen 0.52 pJ, the four sense amplifiers 0.40 pJ, and the decoders, latches and bias 0.27 pJ together. The sequencer's flip-flops, delay cells and drivers had not been in the plan's 0.6 pJ, and the bitlines swing fully, because the wordline stays high through sensing.

## Fix
Each step below is one energy run at tt (bench/energy.sp, fast mode, six back-to-back reads that change every Q bit).

| step | read energy | sequencer share |
|---|---|---|
| first sequencer, first sense amplifier (which misread) | 2.35 pJ | 1.43 pJ |
| sequencer trimmed (one delay cell less, lighter drivers, NOR-gated slow clocks) | 2.30 pJ | 1.07 pJ |
| request latches open while CLK is low, one delay cell ahead of WL_EN; sense amplifier window recentred, which raised VPRE by about 100 mV | 2.09 pJ | 0.88 pJ |
| precharge devices 1 um instead of 2 um | 2.003 pJ | 0.88 pJ |
| precharge devices 0.8 um | 1.98 pJ | 0.88 pJ |

The sequencer share is a twin sequencer in the same bench, on its own supply and loaded by lumped line capacitances. The last figure meets the limit by 1%, which is thin. The next lever is the replica-bitline self-timed sense enable, which ends the wordline early and limits the bitline swing.

## With the self-timed read
The self-timed read cut the selected bitlines' swing to 100 to 250 mV, but the twelve unselected bitlines of the row, with no data line on them, still fell by about 0.67 V in the 0.3 ns wordline pulse at tt (energy bench, unselected_swing_mv). The drawn sense amplifier and column mux, simulated extracted, add about 0.18 pJ a read to the schematic's figure (1.869 pJ on the schematic against 2.045 pJ extracted, same circuit otherwise), mostly in the enable, X, Y and OUT wiring of five amplifiers. The first CI run of the self-timed circuit therefore gave 2.045 pJ against the 2 pJ limit.

| change | effect |
|---|---|
| a wordline pulse from one buffer instead of a dlygate4sd1 | the pulse no longer raised the wordline at ss and fs (0 mV of differential), so it was not kept; two buffers gave the same pulse as the delay cell |
| bleed of vpre_gen halved (2u instead of 4u, about 2.5 uA), with an 80 kOhm rppd in series with the Miller capacitor to keep 49 deg of phase margin | about -0.03 pJ at 200 MHz, -0.3 pJ at 20 MHz |
| precharge devices 0.5 um and equalizer 0.3 um instead of 0.8 and 0.4 um, now that a read leaves a few hundred millivolts to restore | about -0.03 pJ on PRE_B |
| SAE held after the latch closes by a buffer instead of a dlygate4sd1 | about -0.01 pJ of tail and sink current |
