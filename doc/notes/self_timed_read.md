# Self-timed read: failures met on the way

The read was moved from the falling clock edge to its own timing: the wordline is a pulse cut by a tap of a delay chain, SAE follows one gate-delay tap later, and the data latches close when a replica amplifier on the same bias lines has resolved. Each case below is from the short whole-macro run (bench/read_write.sp, two writes and six reads) unless it says otherwise.

## Precharge turned on in the middle of sensing
The first cut let precharge resume from the write tap of the chain, which also rises in a read. At tt the inputs of every amplifier were equalized about 0.7 ns after SAE rose, the split of 220 mV collapsed, and every read after the first returned 0. The write tap that releases precharge is now ANDed with the latched WE.

## The replica clocked a flip-flop with a slow edge
The replica's output first clocked a dfrbpq flip-flop. In low-power mode that output rises in about 1 ns, and the run stopped with "timestep too small" as it crossed the flop's threshold. The replica now ends in two inverters, and it opens a reset latch (dlhrq) instead of clocking a flop.

## X stayed low after a read of 1
Between reads the tail is off and X floats. After a read of 1 it stayed near 0.3 V for tens of nanoseconds, so at the next read the output stage turned on at once. The replica then fired 0.8 ns after SAE, before the real amplifiers had moved, and the latches captured 0. A PMOS (M29) now equalizes X and Y while both enables are low, driven by a local inverter of SAEB (M27, M28).

## A fast read took three cycles at ss
With the replica's M1 four times M2 and a dlygate4sd1 between the wordline cut and SAE, the latch closed 3.0 ns after SAE at ss, 10 ps after the next clock edge, so the read held for a third cycle and the next request was refused. A wider skew is slower, not faster, because M1's drains load X: at ss the replica took 2.6 ns at four times and 2.3 ns at twice in fast mode (a real amplifier with 60 mV takes 1.8 ns), and 13.1 ns at twice in low-power mode (10.1 ns with 60 mV). The skew is now two, and the SAE tap follows the wordline cut through a buffer.

## Replica skew against a real amplifier
Resolve times from SAE at 50% to OUT at 0.5 V, in a bench of one amplifier and the replica on the real bias lines (schematic):

| corner | mode | 60 mV input | replica, skew 2 | skew 3 | skew 4 |
|---|---|---|---|---|---|
| tt 1.20 V 27 C | fast | 1.70 ns | 2.12 ns | 2.25 ns | 2.40 ns |
| ss 1.08 V 0 C | fast | 1.78 ns | 2.26 ns | 2.41 ns | 2.57 ns |
| tt 1.20 V 27 C | low power | 7.15 ns | 9.27 ns | 10.03 ns | 10.92 ns |
| ss 1.08 V 0 C | low power | 10.13 ns | 13.13 ns | 14.28 ns | 15.58 ns |

A replica with a doubled low-power tail resolved before the real amplifier (7.0 ns against 9.5 ns at ss), so it was not kept.

## The first read after a burst of writes
While the enables are low, the tail and cascode sources of every amplifier float up towards the pair's common source. The first read after a long pause therefore starts its tail from there, and it resolves later than the reads that follow it. In the CI run of commit 645e68f at ss, the first fast read after the sixteen writes of the pattern closed its latch 4.75 ns after the capturing edge, against about 4.0 ns for the reads after it. The access flop missed the edge at 5 ns, the read held for a third cycle, and the bench, which sends its requests on a fixed schedule, found READY low at the next one: 5 errors, and an access time taken from the wrong edge. The crossing run of the short whole-macro bench at ss 1.08 V 0 C showed the same. In low-power mode the same effect stretches the first read to about 15 ns at ss, which is why the benches give a low-power read five cycles.

The macro does what its port table says, since it holds READY low for the extra cycle. What is open is either a bench that waits for READY before its next request, or a tail whose nodes are held near their operating levels while the amplifier is off, so that the first read is as fast as the rest. Both stand in signoff/pending.
