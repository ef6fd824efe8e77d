# Testbench failures met on the way

## Comparisons in .control
The first whole-macro smoke run printed errors = 0 while nearly every check line failed to parse. In ngspice's control language `>` and `<` redirect output and input, so `let errors = errors + (x > half)` is not a comparison. The generator now writes `gt`, `lt` and `eq`, and the tests in tests/test_gen_benches.py run the generated checks on known waveforms.

## A failed measurement that reads as a pass
A READY sample was preset to 1 V before its measurement, so a sample that failed would have read as READY high. Every measured voltage is now preset to -1 V, which always counts as an error, and every measured time to 1 s, which fails the access rows.

## A slow-clock read that ran for over 40 minutes
The first slow_read bench made two reads at 32 kHz, 125 us in all, and did not finish in 40 CPU minutes at ff. The case needs only one read whose capture and sense phases are slow, so the clock now runs at 200 MHz through reset, takes one 31.25 us cycle for the read, and returns to 200 MHz for the precharge cycle. That run took 1.5 CPU minutes at reltol 2e-3 and 11.5 CPU minutes at the 1e-3 that the whole-macro benches now use.

## Reads that need not move Q
The standby bench reads 16 preset words, and neighbouring words may hold equal bits, so some Q bits do not move. Their access measurements found nothing, and signoff voids a run whose failed measurement feeds other lines. The slow-clock read failed the same way once its first read found the latch already holding the right value. The standby, slow_read and energy benches now check levels only; the pattern bench times every read but the first, since its reads change every Q bit.

## Symbols that reordered the ports
Once the symbols were committed, a clean build netlisted every cell with the port order of its symbol, which make_sym.awk lays out by direction (inputs left, the rest right), not in the schematic's order. The instances in spice/ follow the schematic's order, so sleep_ctrl took VDD on its SLEEP pin and the whole periphery sat near 0 V at ff and sf. Earlier builds had netlisted the cells before the symbols existed, which hid it. `make symbols` now puts each symbol's pins back in its schematic's order (cells/order_symbol_pins.py), every netlist depends on its symbol, and tests/test_symbols.py checks the order.

## An operating point that took longer than CI
The first CI run of every corner did not finish in CI's two hours. The pattern runs at ss, ff, sf and fs spent minutes, and at ff more than half an hour, in ngspice's gmin stepping before the first timepoint, while tt converged at once. Each preset cell had both storage nodes held by `.ic`, 512 held nodes in all.

With only Q held and QB left to the cell's own inverter, the operating point at ff took 36 CPU seconds, but tt and fs still ran for more than nine minutes. Nodesets alone, without `.ic`, converged, but gmin stepping then left every cell at its metastable point (0.496 V on both nodes at ss) and the transient stopped within 3 ns.

The whole-macro benches that start awake now hold Q alone and give nodesets, scaled with the supply, for the bias and VPRE loops (VBO, PREF, VBN, VBC, VPRE, the replica nodes and VDDP). The operating point of the pattern deck then converged at all five corners in 72 to 230 s (10 ps runs, fourteen runs sharing eight cores). Source stepping instead of gmin stepping converged in a similar time at the corners where it was tried.

## A tt pattern run that stopped in the low-power reads
With the return-to-zero sense amplifier, the tt pattern run stopped twice with "timestep too small", at 1,128 ns and at 588 ns, both during low-power reads, each time naming sleep_ctrl's internal node awake. The other four corners ran through. The whole-macro benches now set `rshunt=1e12`, a 1 TOhm resistor from every node to ground, and the tt run then finished with 0 errors. The shunts add about 1 pA a node, a few nA in all, against the 0.33 uA of the standby row.

## The node that ngspice named was not the cause
The next CI run stopped the pattern runs at sf (448 ns) and ss (968 ns) and the standby run at sf (1.43 us) with "timestep too small", each naming sleep_ctrl's node awake again, which sits still at VDD through every read. ngspice names the first node, in its own order, whose Newton update is out of tolerance, and awake is the second node of the netlist. With sleep_ctrl's instance moved to the end of pomra, the sf run stopped at the same 448.255 ns and named VDDP instead, so the name says nothing about the cause. The failing step at sf came 0.65 ns after a falling clock edge in a low-power read, where SAE rises and the sequencer's active flop switches, after a 130 ps step over which one of that flop's internal nodes had moved by 0.58 V.

Runs of the sf pattern deck to 449 ns or to its end, with one setting changed each:
- method=trap: stopped at 156 ns.
- 2 fF on awake and on HG: passed 449 ns, but took more than three times as long as the unchanged deck took to fail there.
- reltol 3e-4: passed 990 ns (stopped there by hand), 1.3 times slower than reltol 1e-3.
- reltol 1e-4: 2.5 times slower; stopped by hand.
- trtol at ngspice's default of 7 instead of 10: ran to the end, 0 errors, access_fast 4.16 ns, access_lowpower 5.42 ns, 23 minutes with seven runs on eight cores.

The whole-macro benches now keep the default trtol of 7, but that was not the cause either: the next CI run stopped the ss pattern run at 218 ns and the ss standby run at 1.43 us.

## Stops at the sense edges, with VDDP behind a soft header
Every stop came about 0.3 ns after a falling clock edge in fast mode and 0.65 ns in low-power mode, which is when SAE rises. Runs of the ss pattern deck to 219 or 232 ns (it stopped at 217.88 ns, and at 197.88 or 207.88 ns with some settings):
- pomra's instances reordered so that the sequencer, the array or column slice 0 came first: the same stop, naming the first node of whichever block came first (a sequencer gate, cell r0c0's Q, the sense amplifier's X). The Newton update was out of tolerance all over the macro, so the failing step was not local to the node named.
- pivrel 1e-2, gmin 1e-10, abstol 1 pA, vntol 1 uV, the KLU solver, or the sense amplifier without its return-to-zero devices: stopped at 198 to 218 ns, each at an SAE edge.
- M12, the MOS capacitor from SAE to VBN, left out: passed 219 ns. Turned round, with its gate on SAE and its source and drain on the static VBN at 5.7 um (the same 9.8 fC into VBN when SAE rises, 9.5 to 10.1 fC over tt, ss and ff and both VBN levels, from a charge bench of the two devices): stopped at 208 ns. The turned device is kept: the column bench gives the same reads at ss and tt to within a picosecond, and the energy bench at tt gives 1.943 pJ (sequencer 0.878 pJ) against 1.969 pJ.
- the header replaced by 0.1 Ohm, so that VDDP is stiff: passed 219 ns.
- the header at 800 um instead of 400 um: passed 232 ns.

At ss 0 C the 400 um header is about 60 Ohm, so VDDP sits behind 0.3 ns of header and decap and dips at each sense edge. The header is now 800 um, which halves the average drop to about 4 mV at ss and costs about 1.7 nA more leakage at ff 70 C, and sleep_ctrl's gate inverter is twice as wide for the doubled gate charge (the ramp itself was not measured again; the wake runs at tt, ff, fs and sf read back with 0 errors). Why a softer VDDP stops ngspice rather than only slowing it was not found.

The CI run of commit 45ad466, with the 800 um header, showed that the stops are not gone: the sf pattern run stopped at 1,088 ns and the ss standby run at 1.53 us, both at sense edges, and the ff pattern run did not finish in 60 minutes, where the earlier design's had taken 21. Trial runs of the ss standby deck at reltol 3e-4 and at maxord=1 ran to their ends with 0 retention errors. These runs stand in signoff/pending, and the tighter tolerance at every corner is the next thing to try.

## Steps that grew into a regeneration
With the self-timed read, the short whole-macro run stopped with "timestep too small" at several places and corners (58.4 ns and 89.7 ns at tt, 90.9 ns at ss, 77.2 ns at ff). Each time the last accepted steps had grown to 0.17 to 0.33 ns while a sense amplifier or the replica resolved slowly, and the stop came as that node reached the threshold of the gate after it. The named node (sleep_ctrl's awake) was again only the first in ngspice's order. Runs of the tt deck that stopped at 89.7 ns, with one setting changed each:

| change | result | transient CPU |
|---|---|---|
| none (print step and so maximum step 1 ns) | stopped at 89.7 ns | stopped |
| maximum step 0.4 ns | ran through, 0 errors | 160 s |
| maximum step 0.2 ns | ran through, 0 errors | 164 s |
| maximum step 0.1 ns | ran through, 0 errors | 182 s |
| reltol 3e-4 | stopped at 89.6 ns | 2.2 times longer |
| header replaced by an sg13_lv PMOS, or split into eight devices | each stopped at 89.6 to 89.7 ns | |

An earlier form of the deck had also gone through with gmin at 1e-10, without rshunt, or with the header as a resistor, and stopped with the same settings once the circuit changed, so those single results said little. The whole-macro benches now set a maximum step of 0.2 ns, at almost no cost, because the step was already that short wherever anything moved.
