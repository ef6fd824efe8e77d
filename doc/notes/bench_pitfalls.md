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
