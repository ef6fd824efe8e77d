# Sequencer read energy

The sequencer bench (bench/sequencer.sp, removed when the read became self-timed, since its stimulus no longer fits the ports) integrated the VDDP current over the second of two back-to-back fast reads, from the falling edge at 40 ns, where the request latches open for it, to the falling edge at 50 ns. That window holds one address change and one whole access. The synthesised netlist now has 37 cells and 506 transistors and draws the following.

| corner | energy per read | of which output lines | clock to WL_EN | clock to SAE | LAT_EN to WL_EN fall | PRE_B rise, 10 to 90 % |
|---|---|---|---|---|---|---|
| tt 1.20 V 27 C | 1.01 pJ | 0.40 pJ | 0.63 ns | 0.39 ns | 0.31 ns | 0.21 ns |
| ss 1.08 V 0 C | 0.80 pJ | 0.32 pJ | 0.90 ns | 0.60 ns | 0.41 ns | 0.31 ns |
| ff 1.32 V 70 C | 1.29 pJ | 0.48 pJ | 0.50 ns | 0.28 ns | 0.27 ns | 0.15 ns |
| sf 1.08 V 70 C | 0.82 pJ | 0.32 pJ | 0.78 ns | 0.47 ns | 0.39 ns | 0.23 ns |
| fs 1.08 V 0 C | 0.81 pJ | 0.32 pJ | 0.76 ns | 0.50 ns | 0.35 ns | 0.27 ns |

The line figure is C V^2 for every output that rises in that read (PRE_B, WL_EN, SAE, LAT_EN, READY and four address bits), which the array's own budget lines already count. Without it the sequencer spends about 0.61 pJ at tt, against 0.85 pJ for the flip-flop netlist in the same window and 0.6 pJ in the plan. The bench reports no error at any of the five corners, and a run takes about 45 s of CPU time.

## Request latches

The address and WE are held in transparent latches (sg13g2_dlhrq_1) rather than gated flip-flops. Their gate is high while CLK is low and READY is high, so they follow the inputs during the low phase ahead of the accepting edge and close on that edge. READY only changes while CLK is high, so the gate cannot glitch. The write data latches open only when WE is high as well, so DW keeps the written word through reads.

| signal | latch gate | transparent while |
|---|---|---|
| RA, CA, `write` | `capture_open` | CLK low and READY high |
| DW | `data_open` | CLK low, READY high and WE high |

Two consequences need care:

- The row and column decodes now settle during the low phase, before the accepting edge. RA and CA change at about 0.3 to 0.7 ns after the falling edge, and never while WL_EN or WDE is high (the bench checks this). A, WE and D must be valid before the rising edge and held until the latches close just after it, which is one NOR and the latch's own gate inverters (not yet measured). The testbenches hold them for half a cycle.
- The data latches open on WE itself, not on the `write` latch. At the first falling edge after a write, `write` still holds a 1 for a moment, which would let a changed D through to DW.

LP is not latched. It may only change while READY is high, so LPS is LP through a buf_1. This saves a latch that would switch its gate on every read.

## Where it goes

We measured the split by giving every cell its own 0 V source from VDDP in a copy of the netlist and integrating each over the same read. A cell's figure includes the inputs it drives, so each line's C V^2 is taken out of its driver and shown on its own.

| item | flip-flop netlist, tt | now, tt |
|---|---|---|
| output lines | 396 fJ | 396 fJ |
| request capture: address and `write` (and `lowpower`) registers, their clock or latch gates | 436 fJ | 241 fJ |
| free-running clock: the `active` flop and the `sense` latch | 173 fJ | 173 fJ |
| delay cells | 120 fJ | 77 fJ |
| SAE, LAT_EN and READY gates | 52 fJ | 56 fJ |
| PRE_B driver and its NOR | 38 fJ | 37 fJ |
| next-state logic | 40 fJ | 28 fJ |

An address latch costs about 14 fJ a read for its gate alone and about 28 fJ when its output rises, besides its line. The `active` flop alone takes 108 fJ a read, most of it in its own clock inverters, because it sees every CLK edge.

## What was changed

Each row is one netlist, measured with the sequencer bench at tt, and at ff where a margin moved. The figures include the output lines. Steps 0 to 9 were measured over 42.55 to 52.55 ns with flip-flops capturing the request. From step 10 on the window runs from 40 to 50 ns, because the latches move the address change ahead of the accepting edge. The step 8 netlist gives 1.24 pJ in the new window.

| step | change | tt energy | ff margin |
|---|---|---|---|
| 0 | first netlist | 1.75 pJ | |
| 1 | reset synchroniser behind its own clock gate, `sense` as a latch, write data gated from the request clock | 1.65 pJ | |
| 2 | one delay cell ahead of WL_EN and WDE, short delay cells for the two hold times, PRE_B on a buf_4, SAE on a buf_2, the other drivers buf_1, request flops driving RA, CA, DW and LPS without buffers, reset clock through a NOR with an inverted input | 1.41 pJ | WL_EN 0.37 ns after RA |
| 3 | reset synchroniser and wait counter on falling edges through plain NOR gates, `sense` latch gated by an OR | 1.42 pJ | |
| 4 | the OR gate on the `sense` latch removed again, because it toggles with CLK for most of a read and cost more than it saved; LAT_EN, WL_EN, WDE and READY driven by their gates directly, SAE by an and2_2 | 1.31 pJ | WL_EN 0.33 ns after RA |
| 5 | WL_EN taken as the access state delayed through a long and a short delay cell, which removes the AND, the OR and the LAT_EN delay cell | 1.27 pJ | WL_EN 0.29 ns after RA, fails |
| 6 | second delay cell of medium length | 1.27 pJ | WL_EN 0.34 ns after RA |
| 7 | PRE_B from a NOR and an inv_4 instead of an OR and a buf_4, request accepted from READY | 1.25 pJ | WL_EN 0.33 ns after RA |
| 8 | second delay cell long as well, for margin at ff, and the `sense` input taken from READY | 1.25 pJ | WL_EN 0.50 ns after RA |
| 9 | trial of an inv_2 on PRE_B and an and2_1 on SAE, not kept | 1.23 pJ | |
| 10 | address, WE, LP and D in latches open while CLK is low and READY high, both clock gates removed (new window) | 1.07 pJ | |
| 11 | first delay cell ahead of WL_EN removed, since the decodes settle before the edge | 1.03 pJ | LAT_EN 0.27 ns before WL_EN falls |
| 12 | inv_2 on PRE_B, not kept because PRE_B rises in 0.52 ns at fs | 1.01 pJ | |
| 13 | `sense` as a flop clocked once a read through a NOR3 of CLK, READY and `write`, cleared by PRE_B, not kept | 1.03 pJ | clock to SAE 73 ps longer |
| 14 | `sense` latch opened only while CLK is low and `active` high, cleared by PRE_B, not kept | 1.03 pJ | clock to SAE 22 ps longer |
| 15 | LP not latched, LPS through a buf_1 | 1.01 pJ | |

Step 15 with the inv_4 on PRE_B is the current netlist. Clock to WL_EN fell from 0.98 ns to 0.63 ns at tt and from 1.35 ns to 0.90 ns at ss. Clock to SAE is unchanged.

## How the edges are ordered now

WL_EN is the `active` state delayed by one dlygate4sd3 cell, and it drives its line directly. RA and CA have settled well before the accepting edge, so the delay only orders WL_EN after PRE_B on the way up and after LAT_EN on the way down. LAT_EN falls straight from `active` through one AND gate, and WL_EN follows it by 0.27 to 0.41 ns. SAE is `sense` AND WL_EN, and WDE is `write` AND WL_EN, so both follow WL_EN. PRE_B is `active` OR a short delay of WL_EN, so it rises with the access and falls 0.28 to 0.65 ns after WL_EN.

The ordering of the falling edges is a race between one gate and one delay cell from the same net rather than a chain. The smallest gap is 0.27 ns at ff, which still leaves the data latch closed well before SAE falls, but the whole-macro benches should confirm it.

## Gated clocks without a latch

The reset synchroniser and the low-power wait counter are clocked through plain NOR gates with CLK, so both step on falling edges. Two clock gates with their latches cost about 28 fJ a read each, even when closed.

- The wait counter's enable (`waiting`) only changes just after a rising edge, while CLK is high and the NOR output is held low, so the gated clock cannot glitch. The counter counts 1, 2, 0 on the falling edges of a low-power read, and the access ends at the rising edge that finds it back at 0. A low-power read still takes four cycles.
- The synchroniser gates its own clock with `reset_sync[1]`, which rises just after a falling edge. This shortens the last gated pulse and then holds the clock low until the next reset. Static timing will see that enable launched by the clock it gates and may report an inferred clock-gating check or a short pulse on these two flops. The behaviour is intended.

## Open

The remaining internal energy is mostly the `active` flop and `sense` latch on the free clock (173 fJ) and the latches' own gate inverters (about 14 fJ a latch a read). The levers left each cost timing or interface margin:

- The delay cells take 77 fJ. A chain that orders LAT_EN, WL_EN and PRE_B through gates rather than delays would save most of it, but the simple forms loop PRE_B back through WL_EN, which static timing will flag.
- An and2_1 on SAE saves about 8 fJ but makes clock to SAE 37 ps longer.
- The request latches are open in every idle low phase, so an address that changes with CE low still moves RA and CA. This costs energy outside reads, not in them.
