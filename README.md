# Pomra

Pomra is a 256-bit synchronous SRAM macro for a battery microcontroller on IHP SG13G2 at 1.2 V. It holds 16 x 16 sg13_lv 6T cells, read as 64 words of 4 bits, and its read and write periphery is designed at transistor level. The figure it is built around is a read energy of 2 pJ or less per access. Its sense amplifiers are mirror-loaded NMOS pairs with cascode tails, sized from their offset equation, and the bitlines are precharged to a level taken from a replica of the pair and mirror, so the pair and the tail stay saturated from 1.08 V and 0 C up.

```
 CLK RST_N CE WE A[5:0] D[3:0] LP         SLEEP
   |                                        |
 +-v----------------------------+     +-----v------------+
 | sequencer (SystemVerilog,    |     | sleep_ctrl (VDD) |--> CLAMP --> every WL
 | std cells, VDDP)             |     | header  VDD->VDDP|
 +--+--------+-------+------+---+     +------------------+
    |RA[3:0] |WL_EN  |PRE_B |SAE, LAT_EN, WDE, CA[1:0], DW[3:0], LPS
 +--v--------v--+  +-v------v------------------------------------+
 | row_decoder  |  | precharge x16 (PMOS to VPRE, equalize)      |
 | NAND2 + inv  |  +---------------------------------------------+
 | wl_driver x16|==| array 16 x 16 bitcell          BL/BLB x16   |
 +--------------+  +---------------------------------------------+
                   | column_mux x4 (4:1 TG)   DL/DLB x4          |
 +------------+    +---------------------------------------------+
 | vpre_gen   |--->| write_driver x4 | sense_amp x4 -> data_latch |--> Q[3:0]
 | sa_bias    |--->|                 |  (pair, mirror, cascode)   |
 +------------+    +---------------------------------------------+
```

## Results

Every figure below is from the schematic: leaf cells with estimated wire loads, the decoders and column slices as SPICE, and the sequencer as the kit's standard-cell transistors. None is from an extracted layout yet, so the rows that the specification takes on the extracted core are judged on the schematic until the sense amplifiers and the column mux are drawn. All of them come from one run of .ci/run (`signoff run signoff/pomra.toml`) on commit 45ad466, at the five corners of the lock (tt 1.20 V 27 C, ss 1.08 V 0 C, ff 1.32 V 70 C, sf 1.08 V 70 C, fs 1.08 V 0 C), with the worst corner named. That run ended SIGNOFF FAIL, and only on two goal rows, bitline_sigmas_fast and bitline_sigmas_lowpower, whose bitline figures had no value at sf and ff; those two rows were then added to signoff/pending, and the whole run was not repeated after that (a run of the goals check alone showed them covered).

| row | limit | figure | corner | status |
|---|---|---|---|---|
| function_typical | 0 errors | 0 | tt | met |
| function_corners | 0 errors | 0 at tt, ss and fs; ngspice stopped at 1,088 ns at sf; ff did not finish in 60 minutes | sf, ff | not met, in signoff/pending |
| access_fast | 6 ns | 4.41 ns where the runs finished; no value at sf and ff | ss | not met (no value at two corners), in signoff/pending |
| access_fast_stretch | 4 ns (stretch) | 4.41 ns | ss | stretch, printed only |
| access_lowpower | 25 ns | 6.37 ns where the runs finished; no value at sf and ff | fs | not met (no value at two corners), in signoff/pending |
| read_energy_fast | 2 pJ | 1.949 pJ (sequencer 0.878 pJ) | tt | met |
| offset_sigma_fast | 8 mV | 4.19 mV, 100 samples | fs | met on the schematic |
| offset_sigma_lowpower | 8 mV | 4.37 mV, 100 samples | ss | met on the schematic |
| bitline_differential_fast | 6 offset sigmas (goal) | 674 mV where the runs finished | ss | printed |
| bitline_differential_lowpower | 6 offset sigmas (goal) | 704 mV where the runs finished | ss | printed |
| offset_shift_cm | 1 mV | 0.212 mV | sf lowpower=0 | met |
| standby_current | 1 uA | 0.334 uA | ff | met |
| standby_retention | 0 errors | 0 | ff | met |
| vpre_phase_margin | 45 deg | 50.4 deg | ff | met |
| bias_startup | 1000 ns | 915 ns | ff ramp 10000 | met |
| wake_retention_corners (own row) | 0 errors | 0 at tt, ff and fs; ngspice stopped at 1.53 us at ss; 0 at sf | ss | not met, in signoff/pending |
| slow_clock_read (own row) | 0 errors | 0 | ff | met |
| model_offset_sigma_fast | as locked | no figure |  | pending: not built |
| model_offset_sigma_lowpower | as locked | no figure |  | pending: not built |
| logic_bench_failures | as locked | no figure |  | pending: not built |
| logic_reset_unknowns | as locked | no figure |  | pending: not built |
| flow_route_violations | as locked | no figure |  | pending: not built |
| flow_setup_slack | as locked | no figure |  | pending: not built |
| flow_hold_slack | as locked | no figure |  | pending: not built |
| flow_clock_period | as locked | no figure |  | pending: not built |
| flow_derate | as locked | no figure |  | pending: not built |

The two own rows are the project's: a wake from sleep with RST_N raised exactly 1 us after SLEEP falls, at every corner, and one read with a 32 kHz cycle while every column neighbour holds the opposite value. The runs that gave no value stopped with ngspice's "timestep too small" at a sense-enable edge, or ran out of their minutes; the note "Testbench failures met on the way" has what was tried. Items that are not built yet, and every row that is not met, stand in signoff/pending with their reasons.

Minutes of each run, from the CI run above (one ngspice thread a run, eight runs at a time on eight cores; the time from a run's deck being written to its log's last line):

| bench | runs | longest run, minutes | all runs, minutes |
|---|---|---|---|
| pattern | 5 | 40.4 | 133 |
| energy | 1 | 4.7 | 5 |
| standby | 5 | 44.0 | 107 |
| slow_read | 1 | 35.3 | 35 |
| offset | 1000 | 0.0 | 16 |
| cm_shift | 10 | 0.0 | 0 |
| vpre_loop | 5 | 0.0 | 0 |
| startup | 10 | 0.3 | 1 |

The whole of .ci/run took 64 minutes of wall time.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | clock, 200 MHz at most; an access starts at a rising edge |
| RST_N | in | asynchronous reset, active low; held low through wake |
| CE | in | access request, sampled at a rising edge while READY is high |
| WE | in | 1 for a write, 0 for a read |
| A[5:0] | in | A[5:2] selects the row, A[1:0] the column of the 4:1 mux |
| D[3:0] | in | write data |
| Q[3:0] | out | read data, valid from the access time until the falling clock edge of the next read; not held through sleep |
| READY | out | high while a new request can be accepted |
| LP | in | 1 selects low-power sensing (1 uA tails instead of 10 uA); change it only while READY is high |
| SLEEP | in | 1 turns the periphery supply off; the array keeps its data |
| VDD, VSS | supply | VDD stays on |

A read captures its request at a rising edge, raises the wordline, and senses at the falling edge. The sense amplifiers' outputs are cleared between reads, so a bit that reads 1 twice in a row dips low after that falling edge until the sense amplifier resolves, one to a few nanoseconds (longest in low-power mode). Q is valid about half a clock period plus 2 ns after the capturing edge, so access times are given at 200 MHz and grow by half of any longer period. A fast read or any write takes 2 cycles, and a low-power read takes 4. To wake from sleep, hold RST_N low, lower SLEEP, wait 1 us, then raise RST_N; READY rises on the second clock edge after that.

## Using it

The tools are the ones installed on the project's build machine: xschem, ngspice, Yosys (with its built-in read_slang), Python 3 and `signoff`, the sign-off command that the project needs. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make pattern` | builds everything and runs the main job, the pattern bench at the typical corner |
| `make test` | builds everything, runs the scripts' unit tests, then `signoff run` on every configuration in signoff/ |

.ci/run installs what is missing, runs `make test` and prints signoff/pending.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics with their symbols; the sense amplifier, sa_bias and vpre_gen schematics are typed out by cells/gen_analog_cells.py, and the symbols by `make symbols` (xschem's make_sym.awk, then cells/order_symbol_pins.py, because xschem takes a cell's port order from its symbol) |
| spice/ | everything above the leaves: row and column decoders, the column slice, the array (typed out by spice/gen_array.py) and the top level pomra |
| rtl/ | the sequencer in SystemVerilog, its Yosys script and the converter that writes its transistor-level netlist |
| bench/ | ngspice testbenches; the whole-macro benches are typed out by bench/gen_benches.py |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | the design review table and notes on design failures |
| tests/ | unit tests of the scripts |
