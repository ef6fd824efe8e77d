# Testbench failures met on the way

## Comparisons in .control
The first whole-macro smoke run printed errors = 0 while nearly every check line failed to parse. In ngspice's control language `>` and `<` redirect output and input, so `let errors = errors + (x > half)` is not a comparison. The generator now writes `gt`, `lt` and `eq`, and the tests in tests/test_gen_benches.py run the generated checks on known waveforms.

## A failed measurement that reads as a pass
A READY sample was preset to 1 V before its measurement, so a sample that failed would have read as READY high. Every measured voltage is now preset to -1 V, which always counts as an error, and every measured time to 1 s, which fails the access rows.

## A slow-clock read that ran for over 40 minutes
The first slow_read bench made two reads at 32 kHz, 125 us in all, and did not finish in 40 CPU minutes at ff. The case needs only one read whose capture and sense phases are slow, so the clock now runs at 200 MHz through reset, takes one 31.25 us cycle for the read, and returns to 200 MHz for the precharge cycle. The run takes about 1.5 CPU minutes.

## Standby reads need no access time
The standby bench reads 16 preset words, and neighbouring words may hold equal bits, so some Q bits do not move. Their access measurements found nothing, and signoff voids a run whose failed measurement feeds other lines. The standby bench now checks levels only.
