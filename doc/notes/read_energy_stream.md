# Read energy over 2 pJ once a stream of reads has settled

## Fault
The energy bench reads two words that differ only in A0 and A2, and it measures reads 2 to 5 of a burst. Those first reads of a burst take part of their bitline restore charge from VPRE's decap before the regulator catches up, so VDD supplies it only later. The energy_stream bench reads the same two words eight times and then the pattern's 16 words in order (row k, mux column k mod 4), each measured from its capturing edge to the next, at tt and 200 MHz. On the circuit of commit 068247c it gave 2.036 pJ a read on average (signoff sim, 0.2 ns step), against the limit of 2 pJ:

| address bits changing to the next request | 2 | 4 | 5 | 6 |
|---|---|---|---|---|
| energy of one read, before (signoff sim of 068247c, 0.2 ns step) | 1.98 to 2.01 pJ | 2.05 to 2.06 pJ | 2.08 pJ | 2.11 pJ |
| energy of one read, after (CI run of aeebe4c, 0.1 ns step) | 1.92 to 1.94 pJ | 1.99 to 2.00 pJ | 2.01 to 2.02 pJ | 2.04 to 2.05 pJ |

After the fix the mean over the 16 words is 1.970 pJ in the CI run of commit aeebe4c, and the energy bench's own two-word figure 1.925 pJ.

## Cause
A copy of the stream bench with every block on its own grounded supply split one read of the pattern as follows: sequencer 1.064 pJ, vpre_gen 0.317 pJ (bitline restore and its bias), the four sense amplifiers 0.281 pJ, the column decoder with the mux select lines 0.120 pJ, the row decoder 0.095 pJ, the replica 0.076 pJ, the data latches 0.068 pJ and sa_bias 0.028 pJ. Within the sequencer, SAEF's driver took 143 fJ, the access flop 100 fJ, PRE_B's driver 95 fJ and the resolve latch 63 fJ. Each address bit that changes costs about 30 fJ, two thirds of it inside its request latch.

The meters first were 0 V sources in series with each block's supply. They made the operating point fall into gmin stepping and the transient five times slower, so the copy used grounded sources instead.

## Fix
Three cells of the sequencer's chain went, each of which switched twice in every read:

- the delay cell between the access flop and the chain (44 fJ). The row decoder's four gates keep the wordline 0.3 ns behind PRE_B at tt without it.
- the buffer that held sense enable after the data latches closed, and the gate that formed sense enable (47 fJ). Both enables are now taken from LAT_EN through their own gates, so they still fall after the latches have closed, and precharge resumes from the resolve latch.

The sequencer alone, with the macro's lumped line loads, drew 1.145 pJ a read before and 1.073 pJ after (a run outside the project). The access flop now drives the chain's inputs itself, which costs it 17 fJ of that. Its read term takes reading in place of the access state and WE, so that the flop drives 8 inputs, the Liberty's fanout limit. At 9 the flow left the pulse delay cell free to be repaired, and the repair removed it.

## Trials not kept
- NOR enables fed from a NAND sense gate saved 15 fJ more, but SAE then rose 73 ps earlier after WL_EN fell, where the model's column run had 8 ps to spare at sf in low-power mode.
- A NOR3 capture gate and an a21o wordline select saved about 2 fJ together.

## A run stopped in ngspice
With this sequencer the energy bench stopped with "timestep too small" at 58.2 ns at tt, as the resolve latch opened in its third read, at the 0.2 ns step that it had used for its 20 MHz idle spans. At 0.1 ns the same deck went through, so both energy decks now use the pattern's 0.1 ns step.
