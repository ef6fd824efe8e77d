# Pomra

Pomra is a 256-bit synchronous SRAM macro for a battery microcontroller on IHP SG13G2 at 1.2 V. It holds 16 x 16 sg13_lv 6T cells, read as 64 words of 4 bits, and its read and write periphery is designed at transistor level. The figure it is built around is a read energy of 2 pJ or less per access. Its sense amplifiers are mirror-loaded NMOS pairs with cascode tails, sized from their offset equation, and the bitlines are precharged to a level taken from a replica of the pair and mirror, so the input pair stays saturated from 1.08 V and 0 C up. In fast mode the tail sits at the edge of saturation at fs and ss, which is listed as not met.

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

Every figure below comes from the CI run of commit aeebe4c (`.ci/run` on a clean clone with an empty HOME, `signoff run` on each configuration), at the five corners of the lock (tt 1.20 V 27 C, ss 1.08 V 0 C, ff 1.32 V 70 C, sf 1.08 V 70 C, fs 1.08 V 0 C), with the worst corner named. "Schematic" means the leaf cells from their schematics with estimated wire loads and the drawn sense amplifier and column mux from their extracted layouts; "model" is the offset model. That run ended SIGNOFF OPEN for pomra, with only the VPRE rows failing, which stand in signoff/pending, and SIGNOFF PASS for sense_amp and column_mux. The datasheet in doc/ has the same figures with more detail and plots.

| row | limit | figure | worst corner | from | status |
|---|---|---|---|---|---|
| function_typical | 0 errors | 0, without device mismatch (low-power reads with mismatch: replica_margin in signoff/pending) | tt | schematic | met |
| function_corners, function_inverse_corners (own) | 0 errors | 0 in both halves of the pattern, without device mismatch; with it, low-power reads at fs fail (replica_margin in signoff/pending) | every corner | schematic | met |
| access_fast (and its inverse, own), reads that follow a read in the same mode | 6 ns | 3.67 ns (3.64 ns) | ss | schematic | met |
| access_fast_stretch | 4 ns (stretch) | 3.67 ns for reads that follow a read in the same mode; the first read after writes or a mode change is slower than 4 ns at ss (4.42 ns fast in a run outside CI of two writes and then a read that raises every Q bit) and the pattern does not time it | ss | schematic | stretch, not met |
| access_lowpower (and its inverse, own), reads that follow a read in the same mode | 25 ns | 7.32 ns (7.42 ns) | ss | schematic | met |
| read_energy_fast, two words changing A0 and A2 | 2 pJ | 1.925 pJ (sequencer 1.039 pJ) | tt | schematic | met |
| read_energy_fast_stream (own), the pattern's 16 words | 2 pJ | 1.970 pJ mean, 2.048 pJ for the costliest read | tt | schematic | met |
| read_energy_fast_20mhz (own) | 2 pJ (stretch) | 2.646 pJ | tt | schematic | stretch, not met |
| offset_sigma_fast | 8 mV | 5.02 mV, 100 samples | sf | schematic, amplifier extracted | met |
| offset_sigma_lowpower | 8 mV | 5.05 mV, 100 samples | ss | schematic, amplifier extracted | met |
| bitline_differential_fast, six-sigma goal | 6 sigmas | 118.4 mV, 24 sigmas | fs | schematic | met |
| bitline_differential_lowpower, six-sigma goal | 6 sigmas | 122.4 mV, 24 sigmas | fs | schematic | met |
| offset_shift_cm | 1 mV | 0.220 mV | sf, fast | schematic, amplifier extracted | met |
| standby_current | 1 uA | 0.337 uA | ff | schematic | met |
| standby_retention, wake_retention_corners (own) | 0 errors | 0 | ff; every corner | schematic | met |
| vpre_phase_margin | 45 deg | 49.4 deg | fs | schematic | met |
| bias_startup (and low power, own) | 1000 ns | 918 ns (928 ns) | ff, 10 us ramp | schematic | met |
| start-up bounds on the tail currents and VPRE (own) | see signoff/pomra.toml | fast tail 9.4 to 14.9 uA, low-power tail 1.15 to 2.15 uA, VPRE at least 0.77 V and 203 mV under VDDP | | schematic | met |
| sae_after_wordline_fast, _lowpower (own) | 0 ns | 0.142 ns, 0.125 ns | ff | schematic | met |
| slow_clock_read, slow_clock_access (own) | 0 errors, 6 ns | 0, 2.17 ns | ff | schematic | met |
| vpre_error (own, both halves) | 50 mV | 133 mV | ff | schematic | not met, in signoff/pending |
| model_offset_sigma_fast, _lowpower | 8 mV (stretch) | 4.80 mV, 4.86 mV | sf, ss | model | met |
| model against transistors (goals) | 20% | 4.5% fast, 3.8% low power | | model | met |
| logic_bench_failures, logic_reset_unknowns | 0 | 0, 0 | | Icarus, synthesised netlist | met |
| flow rows | 0 violations, 0 ns slack, 5 ns, 5% | 0, setup 0.203 ns, hold 0.052 ns, 5 ns, 5% | slow and fast | OpenROAD flow | met |

Both energy rows are fast reads at 200 MHz at tt, each measured from its capturing edge to the next, so they include the idle bias over the read's two cycles. Every Q bit changes on every read, Q0 to Q3 and READY carry 10 fF each, and the inputs are driven through 500 Ohm and the clock through 200 Ohm with 0.1 ns edges, from sources outside VDD. The energy bench alternates word 0 (row 0, mux column 0) and word 5 (row 1, mux column 1), which changes only A0 and A2, and measures reads 2 to 5 of a burst. The energy_stream bench reads those two words eight times, until the energy a read has settled, and then the pattern's 16 words in order (row k, mux column k mod 4), where 2 to 6 address bits change from one request to the next (3.4 on average, counting the wrap from word 15 back to word 0). A read there costs 1.92 to 1.94 pJ where two bits change and 2.04 to 2.05 pJ where six do.

Other figures of the same run: the largest bitline differential at sense enable is 375 mV (ff), above the plan's "about 300 mV"; an unselected bitline swings by 673 mV in a fast read at tt; the tail lines depart from their levels by at most 18 mV (fast) and 22 mV (low power), both at ff. The pattern's "resolve margin", from the last Q bit crossing half VDDP to LAT_EN falling, is printed for information only: it was -0.07 ns at fs in low-power mode in a half with 0 errors, and the review of the changes shows why it is not an input-referred margin (design review, rows R1 and R5). Both drawn blocks pass the kit's DRC and match their schematics (signoff/sense_amp.toml and signoff/column_mux.toml).

CPU minutes of each bench in that run (one ngspice thread a run, eight or more runs sharing eight cores; each run's CPU time sampled every 3 s):

| bench | runs | longest run | all runs |
|---|---|---|---|
| pattern (first half) | 5 | 21.3 | 103.7 |
| pattern_inverse | 5 | 20.8 | 99.3 |
| standby and wake | 5 | 4.6 | 20.8 |
| energy | 1 | 21.9 | 21.9 |
| energy_stream | 1 | 10.7 | 10.7 |
| slow_read | 1 | 3.3 | 3.3 |
| startup | 20 | 0.3 | 3.9 |
| offset | 1,000 | under 0.1 | about 49 (wall-time sum) |
| offset under the two mirror faults | 1,000 | under 0.1 | about 56 (wall-time sum) |
| model, clean and under the mirror fault | 10 | about 1 | about 10 (wall-time sum) |
| flow, logic, cm_shift, vpre_loop and the other faults | 28 | 2.7 | about 5 (wall-time sum) |

Runs of a few seconds escape the 3 s sampling, so those rows give the sum of each run's wall time from its folder instead, which overstates CPU time where runs share cores. Builds, unit tests and the sense_amp and column_mux configurations take the rest.

The whole of .ci/run took 328 CPU minutes and 82 minutes of wall time on eight cores, against the budget of 160 CPU minutes (note on CI's CPU time). For its first quarter hour, three more ngspice runs of the same circuit shared the machine with it, outside CI. Its pattern runs took 21 CPU minutes each, against 15.6 in the CI run of commit 55e0d40. On two cores it would take over 120 minutes, CI's limit, so it does not fit a two-core machine as it stands.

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
