# Sequencer read energy

The sequencer bench (bench/sequencer.sp) integrates the VDDP current over the second of two back-to-back fast reads, 10 ns from the rising edge that captures it. The synthesised netlist now has 39 cells and 704 transistors and draws the following.

| corner | energy per read | of which output lines | clock to WL_EN | WL_EN after RA |
|---|---|---|---|---|
| tt 1.20 V 27 C | 1.25 pJ | 0.40 pJ | 0.98 ns | 0.56 ns |
| ss 1.08 V 0 C | 0.99 pJ | 0.32 pJ | 1.35 ns | 0.69 ns |
| ff 1.32 V 70 C | 1.61 pJ | 0.48 pJ | 0.79 ns | 0.50 ns |
| sf 1.08 V 70 C | 1.01 pJ | 0.32 pJ | 1.21 ns | 0.70 ns |
| fs 1.08 V 0 C | 1.01 pJ | 0.32 pJ | 1.15 ns | 0.62 ns |

The line figure is C V^2 for every output that rises in that read (PRE_B, WL_EN, SAE, LAT_EN, READY and four address bits), which the array's own budget lines already count. Without it the sequencer spends about 0.86 pJ at tt, against 1.25 pJ before this work and 0.6 pJ in the plan. The bench reports no error at any of the five corners.

## Where it goes

We measured the split by giving every cell its own 0 V source from VDDP in a copy of the netlist and integrating each over the same read. A cell's figure includes the inputs it drives, so each line's C V^2 is taken out of its driver and shown on its own.

| item | tt |
|---|---|
| output lines | 396 fJ |
| request capture: six address flops, `write`, `lowpower`, the request and data clock gates | 436 fJ |
| free-running clock: the `active` flop and the `sense` latch | 173 fJ |
| three delay cells | 120 fJ |
| SAE, LAT_EN and READY gates | 52 fJ |
| PRE_B driver and its NOR | 38 fJ |
| next-state logic | 40 fJ |

An address flop costs about 43 fJ a capture besides its line, most of it in its own clock buffers and latches. That clocking, not the gates, is most of what is left.

## What was changed

Each row is one netlist, measured with the sequencer bench at tt, and at ff where the WL_EN margin moved. The figures include the output lines.

| step | change | tt energy | ff WL_EN after RA |
|---|---|---|---|
| 0 | first netlist | 1.75 pJ | |
| 1 | reset synchroniser behind its own clock gate, `sense` as a latch, write data gated from the request clock | 1.65 pJ | |
| 2 | one delay cell ahead of WL_EN and WDE, short delay cells for the two hold times, PRE_B on a buf_4, SAE on a buf_2, the other drivers buf_1, request flops driving RA, CA, DW and LPS without buffers, reset clock through a NOR with an inverted input | 1.41 pJ | 0.37 ns |
| 3 | reset synchroniser and wait counter on falling edges through plain NOR gates, `sense` latch gated by an OR | 1.42 pJ | |
| 4 | the OR gate on the `sense` latch removed again, because it toggles with CLK for most of a read and cost more than it saved; LAT_EN, WL_EN, WDE and READY driven by their gates directly, SAE by an and2_2 | 1.31 pJ | 0.33 ns |
| 5 | WL_EN taken as the access state delayed through a long and a short delay cell, which removes the AND, the OR and the LAT_EN delay cell | 1.27 pJ | 0.29 ns, fails |
| 6 | second delay cell of medium length | 1.27 pJ | 0.34 ns |
| 7 | PRE_B from a NOR and an inv_4 instead of an OR and a buf_4, request accepted from READY | 1.25 pJ | 0.33 ns |
| 8 | second delay cell long as well, for margin at ff, and the `sense` input taken from READY | 1.25 pJ | 0.50 ns |
| 9 | trial of an inv_2 on PRE_B and an and2_1 on SAE, not kept | 1.23 pJ | |

Step 8 is the current netlist. The clock-to-WL_EN time fell from 1.21 ns to 0.98 ns at tt and from 1.72 ns to 1.35 ns at ss.

## How the edges are ordered now

WL_EN is the `active` state delayed by two dlygate4sd3 cells, and it drives its line directly. Its rise comes at least 0.50 ns after the last address bit at every corner (the bench checks 0.3 ns). Its fall comes 0.56 to 0.89 ns after LAT_EN, which falls straight from `active` through one AND gate. SAE is `sense` AND WL_EN, and WDE is `write` AND WL_EN, so both follow WL_EN. PRE_B is `active` OR a short delay of WL_EN, so it rises with the access and falls 0.28 to 0.65 ns after WL_EN.

The ordering of the falling edges is now a race between one gate and two delay cells from the same net rather than a chain. The smallest gap is 0.56 ns at ff, so we judged that safe.

## Gated clocks without a latch

The reset synchroniser and the low-power wait counter are clocked through plain NOR gates with CLK, so both step on falling edges. Two clock gates with their latches cost about 28 fJ a read each, even when closed.

- The wait counter's enable (`waiting`) only changes just after a rising edge, while CLK is high and the NOR output is held low, so the gated clock cannot glitch. The counter counts 1, 2, 0 on the falling edges of a low-power read, and the access ends at the rising edge that finds it back at 0. A low-power read still takes four cycles.
- The synchroniser gates its own clock with `reset_sync[1]`, which rises just after a falling edge. This shortens the last gated pulse and then holds the clock low until the next reset. Static timing will see that enable launched by the clock it gates and may report an inferred clock-gating check or a short pulse on these two flops. The behaviour is intended.

## Open

The sequencer is still about 0.25 pJ over the 0.6 pJ in the plan. The remaining levers each change the interface or the timing margins, so we have not taken them:

- A pulsed latch in place of each request flop would save roughly 10 fJ a bit, but it needs the address, WE and LP held for the pulse width (about 0.3 ns) after the rising edge.
- Capturing only the bits that change needs an XOR and a gate per bit. A plain AND on the request clock can clip or glitch, and a latched gate on CLK costs more than the flop it saves.
- An inv_2 on PRE_B and an and2_1 on SAE together save 20 fJ (step 9). PRE_B's 10 to 90 % edges grow from 0.21 ns to 0.39 ns and SAE's from 0.14 ns to 0.25 ns at tt, and clock to SAE grows by 37 ps. That trade belongs to the precharge and sense amplifier designs, so we left it for the whole-macro benches.
