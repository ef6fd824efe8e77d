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
