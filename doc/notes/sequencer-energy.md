# Sequencer read energy over its budget

## What was measured

The sequencer bench (bench/sequencer.sp) integrates the VDDP current over the second of two back-to-back fast reads, 10 ns from the rising edge that captures it. The synthesised netlist (61 cells, 840 transistors) draws the following.

| corner | energy per read | of which output lines |
|---|---|---|
| tt 1.20 V 27 C | 1.65 pJ | 0.40 pJ |
| ss 1.08 V 0 C | 1.30 pJ | 0.32 pJ |
| ff 1.32 V 70 C | 2.12 pJ | 0.48 pJ |

The line figure is C V^2 for every output that rises in that read (PRE_B, WL_EN, SAE, LAT_EN, READY and four address bits), which the array's own budget lines already count. Without it the sequencer spends about 1.25 pJ at tt against the 0.6 pJ in the plan.

## Where it goes

The split below is estimated from the internal energies in the typical Liberty and is not measured cell by cell.

| item | estimate at tt |
|---|---|
| free-running clock: `active` flop, `sense` latch, four clock gates | 0.24 pJ |
| request capture: eight flops and the request clock gate | 0.3 pJ |
| four delay cells, two edges each | 0.17 pJ |
| the output buffers' own energy | 0.2 pJ |
| logic gates, and input pins toggling the flops' master latches | about 0.3 pJ |

The plan's 0.6 pJ counted flops only. The delay cells and output buffers that order the control edges and drive the long lines were not in it.

## What was changed

The first netlist drew 1.75 pJ. We moved the reset synchroniser behind its own clock gate, which stops once the sequencer is released, replaced the falling-edge `sense` flop and its clock inverter with a latch that is open while CLK is low, and clocked the write-data gate from the request clock instead of CLK. That brought the figure to 1.65 pJ with the same edge order.

## Open

The budget is not met. The remaining levers are one delay cell instead of two ahead of WL_EN and WDE (wde_after_ca_ns is 0.63 ns at ff and 0.99 ns at ss against the 0.3 ns of decode), a smaller PRE_B driver if its edge rate allows, and capturing only the address bits that change. Each of these trades margin, so they need the whole-macro energy and pattern benches to judge.
