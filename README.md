# Pomra

Pomra is a 256-bit synchronous SRAM macro for a battery microcontroller on IHP SG13G2 at 1.2 V. It holds 16 x 16 sg13_lv 6T cells, read as 64 words of 4 bits, and its read and write periphery is designed at transistor level. The figure it is built around is a read energy of 2 pJ or less per access. Its sense amplifiers are mirror-loaded NMOS pairs with cascode tails, sized from their offset equation, and the bitlines are precharged to a level taken from a replica of the pair and mirror, so the pair and the tail stay saturated from 1.08 V and 0 C up.

Reads are self-timed. The wordline is a short pulse cut by a tap of a delay chain, so the bitlines part by a few hundred millivolts instead of swinging fully, and sense enable follows the cut. Each amplifier has one tail for each mode, each on its own static bias line and switched at its drain. A fifth amplifier with a skewed input pair sits on the same enables and bias lines, and when it has resolved, the data latches close and sense enable falls. A read therefore costs the same energy and gives valid data at the same time after the clock edge at any clock frequency, apart from the bias current that flows while the macro idles.

```
 CLK RST_N CE WE LP A[5:0] D[3:0]          SLEEP
   |                                        |
 +-v----------------------------+     +-----v------------+
 | sequencer (SystemVerilog,    |     | sleep_ctrl (VDD) |--> CLAMP --> every WL
 | std cells, VDDP)             |     | header  VDD->VDDP|
 +--+--------+-------+------+---+     +------------------+
    |RA[3:0] |WL_EN  |PRE_B |SAEF, SAEL, LAT_EN, WDE, CA[1:0], DW[3:0]      ^ RESOLVED
 +--v--------v--+  +-v------v------------------------------------+          |
 | row_decoder  |  | precharge x16 (PMOS to VPRE, equalize)      |   +------+-------+
 | NAND2 + inv  |  +---------------------------------------------+   | sense_replica|
 | wl_driver x16|==| array 16 x 16 bitcell          BL/BLB x16   |   | (skewed pair)|
 +--------------+  +---------------------------------------------+   +--------------+
                   | column_mux x4 (4:1 TG, drawn)  DL/DLB x4    |
 +------------+    +---------------------------------------------+
 | vpre_gen   |--->| write_driver x4 | sense_amp x4 (drawn)       |--> data_latch --> Q[3:0]
 | sa_bias    |--->|                 |  pair, mirror, cascode,    |
 +------------+    |                 |  one tail per mode         |
                   +---------------------------------------------+
```

## Results

Every figure below comes from the CI run of commit 645e68f (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/pomra.toml`), at the five corners of the lock (tt 1.20 V 27 C, ss 1.08 V 0 C, ff 1.32 V 70 C, sf 1.08 V 70 C, fs 1.08 V 0 C), with the worst corner named. The leaf cells are simulated from their schematics with estimated wire loads, except the drawn sense amplifier and column mux, which are simulated from their extracted layouts. That run ended SIGNOFF FAIL: besides the rows below that stand in signoff/pending, the slow-clock read stopped in ngspice at ff, and the mirror fault gave the same offset in every sample at ss. The next commit put the slow-clock read's reads on a 0.1 ns step grid and made the offset bench report a failing amplifier's distance from its trip, and `signoff sim` of those benches then gave the figures marked so; the whole CI was not run again on it.

| row | limit | figure | worst corner | status |
|---|---|---|---|---|
| function_typical | 0 errors | 0 | tt | met |
| function_corners | 0 errors | 0 at tt, ff, sf, fs; 5 at ss (first half of the pattern) | ss | not met, in signoff/pending |
| function_inverse_corners (own row) | 0 errors | 0 | every corner | met |
| access_fast | 6 ns | 3.61 ns where every request was accepted; 23.6 ns at ss in the first half, a refused request | ss | not met, in signoff/pending |
| access_fast_stretch | 4 ns (stretch) | 3.61 ns (ss, second half) | ss | stretch, printed only |
| access_lowpower | 25 ns | 7.39 ns | ss | met |
| read_energy_fast | 2 pJ | 1.982 pJ (sequencer 1.092 pJ) | tt | met |
| read_energy_fast_20mhz (own stretch row) | 2 pJ | 2.700 pJ | tt | stretch, printed only |
| offset_sigma_fast | 8 mV | 5.02 mV, 100 samples | sf | met, amplifier extracted |
| offset_sigma_lowpower | 8 mV | 5.05 mV, 100 samples | ss | met, amplifier extracted |
| bitline_differential_fast, goal of six sigmas | 30 mV | 107.8 mV where every request was accepted (22 sigmas) | fs | goal not met at ss, in signoff/pending |
| bitline_differential_lowpower, goal of six sigmas | 30 mV | 103.8 mV (21 sigmas) | fs | met |
| offset_shift_cm | 1 mV | 0.220 mV | sf, fast | met |
| standby_current | 1 uA | 0.337 uA | ff | met |
| standby_retention | 0 errors | 0 | ff | met |
| wake_retention_corners (own row) | 0 errors | 0 | every corner | met |
| vpre_phase_margin | 45 deg | 49.4 deg | fs | met |
| bias_startup | 1000 ns | 920 ns | ff, 10 us ramp | met |
| bias_startup_lowpower (own row) | 1000 ns | 930 ns | ff, 10 us ramp | met |
| startup tail and VPRE bounds (own rows) | see signoff/pomra.toml | fast tail 9.4 to 14.9 uA, low-power tail 1.15 to 2.15 uA, VPRE 0.77 V or more and 203 mV or more below VDDP | | met |
| vpre_error (own row, both halves) | 50 mV | 133 mV | ff | not met, in signoff/pending |
| slow_clock_read (own row) | 0 errors | 0 (`signoff sim`, commit after 645e68f) | ff | met |
| slow_clock_access (own row) | 6 ns | 2.12 ns (`signoff sim`, commit after 645e68f) | ff | met |
| model, logic and flow rows | as locked | no figure | | not built, in signoff/pending |

Other figures of the same run: access_fast 2.14 ns at ff and 2.65 ns at tt; access_lowpower 4.27 ns at ff; the tail lines depart from their levels by at most 18 mV (fast) and 23 mV (low power), both at ff; the resolve margin, from the last Q bit settling to the latch closing, is at least 0.27 ns in fast mode and 0.03 ns in low-power mode (both fs); an unselected bitline swings by 668 mV in a fast read at tt. Both drawn blocks pass the kit's DRC and match their schematics (signoff/sense_amp.toml and signoff/column_mux.toml, SIGNOFF PASS); the sense amplifier resolves 50 mV in 2.31 ns at worst (ff), the mux's on-resistance is 2.98 kOhm at worst (ss).

CPU minutes of each bench in that run (one ngspice thread a run, eight cores; each run's CPU time sampled every 3 s, so runs of a few seconds are counted only in the total):

| bench | runs | longest run | all runs |
|---|---|---|---|
| pattern (first half) | 5 | 16.9 | 80.0 |
| pattern_inverse | 5 | 16.4 | 78.0 |
| energy | 1 | 12.0 | 12.0 |
| standby and wake | 5 | 5.0 | 23.3 |
| startup | 30 | 0.6 | 9.4 |
| slow_read | 1 | 1.4 | 1.4 |
| offset, cm_shift, vpre_loop, the faults' reruns, builds and unit tests | about 2,000 | under 0.2 | about 40 |

The whole of .ci/run took 244 CPU minutes and 40 minutes of wall time, over the budget of 160 CPU minutes. On two cores it would take about two hours.

## Ports and timing

The datasheet in doc/ gives the ports, the timing of reads and writes, the operating modes and the full results table with plots. In short: a request (CE, WE, A, D, LP) is taken at a rising edge of CLK while READY is high, a fast read or a write takes 2 cycles at 200 MHz and a low-power read 3, and a read after writes or a mode change can take one or two cycles more. Wait for READY before each request. To wake from sleep, hold RST_N low, lower SLEEP, wait 1 us, then raise RST_N.

## Using it

The tools are the ones installed on the project's build machine: xschem, ngspice, Magic, KLayout and its Python module, Yosys (with its built-in read_slang), Icarus Verilog, OpenROAD with the OpenROAD flow scripts ($FLOW_HOME), Python 3 and `signoff`, the sign-off command that the project needs. The datasheet's plots need matplotlib (`pip install matplotlib`), and CI does not draw them. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make pattern` | builds everything and runs the main job, both halves of the pattern bench at the typical corner |
| `make test` | builds everything, runs the scripts' unit tests, then `signoff run` on every configuration in signoff/ |

.ci/run installs what is missing, runs `make test`, prints signoff/pending and the CPU time of everything it ran. `make crossings` runs each block's shortest bench at the corners between the locked ones, outside CI, and writes doc/crossings.md.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics with their symbols; the symbols were made by `make symbols` (xschem's make_sym.awk, then cells/order_symbol_pins.py, because xschem takes a cell's port order from its symbol) |
| layout/ | Magic scripts that draw the sense amplifier and the column mux (`make layout`), the project's own check of LU.b and the wide-line spacing rules, and the script that plots the layouts |
| spice/ | everything above the leaves: row and column decoders, the column slice, the array (typed out by spice/gen_array.py) and the top level pomra |
| rtl/ | the sequencer in SystemVerilog, its Yosys script and the converter that writes its transistor-level netlist |
| bench/ | ngspice testbenches; the whole-macro benches are typed out by bench/gen_benches.py; bench/crossings.toml holds the crossing corners; bench/logic/ the sequencer's Icarus bench and reset test; bench/model/ the offset model's decks |
| model/ | the offset model: the offset equation with gm and V_OV from block runs, the bitline differential, the .noise estimate and the read failure rate (`python3 -m model.run_model`, run by signoff as the bench model) |
| flow/ | the sequencer through the stock ORFS flow on ihp-sg13g2 (`bash flow/run.sh`, the bench flow) |
| signoff/ | the configurations (pomra of kind models, sense_amp and column_mux of kind analog), the copy of the locked limits, and the pending list |
| doc/ | the datasheet and its plots (doc/plots.py), the design review table, the crossings table, layout plots and notes on design failures |
| tests/ | unit tests of the scripts, and the planted faults as patches |
