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

RESULTS

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | clock, 200 MHz at most; an access starts at a rising edge |
| RST_N | in | asynchronous reset, active low; held low through wake |
| CE | in | access request, sampled at a rising edge while READY is high |
| WE | in | 1 for a write, 0 for a read |
| LP | in | 1 selects low-power sensing (1 uA tails instead of 10 uA); latched with the request |
| A[5:0] | in | A[5:2] selects the row, A[1:0] the column of the 4:1 mux |
| D[3:0] | in | write data |
| Q[3:0] | out | read data, valid from the access time until the next read's sense enable; not held through sleep |
| READY | out | high while a new request can be accepted |
| SLEEP | in | 1 turns the periphery supply off; the array keeps its data |
| VDD, VSS | supply | VDD stays on |

A, WE, D and LP are held in latches that are open while CLK is low and READY is high, so they must be valid before the rising edge that captures the request and held until just after it. At that edge PRE_B turns precharge off and the wordline rises one delay cell later. In a read it falls again after one more delay cell, and sense enable rises a buffer and three gates after that. The data latches are transparent while sense enable is high, and they close when the replica amplifier has resolved. The read ends at the first rising edge after that, and READY is high for the next cycle, in which the bitlines finish their precharge. A fast read or a write therefore takes 2 cycles at 200 MHz. A low-power read takes 3 in a burst, and up to 5 after a long idle, because its 1 uA tail must first pull down the cascode and pair sources that float up while the amplifier is off. A write keeps its wordline up for a longer tap of the same chain, and its data lines are pulled back towards VPRE by a pre-restore device from VDDP before the precharge takes over.

The sense amplifiers' outputs return to zero between reads, so a bit that reads 1 twice in a row dips low from the second read's sense enable until the amplifier resolves, about 1 ns in fast mode and 2 to 4 ns in low-power mode. Q is valid at the access time after the capturing edge at any clock period.

To wake from sleep, hold RST_N low, lower SLEEP, wait 1 us, then raise RST_N. READY rises on the second clock edge after that.

## Using it

The tools are the ones installed on the project's build machine: xschem, ngspice, Magic, KLayout's Python module, Yosys (with its built-in read_slang), Python 3 and `signoff`, the sign-off command that the project needs. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make pattern` | builds everything and runs the main job, both halves of the pattern bench at the typical corner |
| `make test` | builds everything, runs the scripts' unit tests, then `signoff run` on every configuration in signoff/ |

.ci/run installs what is missing, runs `make test`, prints signoff/pending and the CPU time of everything it ran. `make crossings` runs each block's shortest bench at the corners between the locked ones, outside CI, and writes doc/crossings.md.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics with their symbols; the sense amplifier, its replica, sa_bias and vpre_gen schematics are typed out by cells/gen_analog_cells.py, and the symbols by `make symbols` (xschem's make_sym.awk, then cells/order_symbol_pins.py, because xschem takes a cell's port order from its symbol) |
| layout/ | Magic scripts that draw the sense amplifier and the column mux (`make layout`), the project's own check of LU.b and the wide-line spacing rules, and the script that plots the layouts |
| spice/ | everything above the leaves: row and column decoders, the column slice, the array (typed out by spice/gen_array.py) and the top level pomra |
| rtl/ | the sequencer in SystemVerilog, its Yosys script and the converter that writes its transistor-level netlist |
| bench/ | ngspice testbenches; the whole-macro benches are typed out by bench/gen_benches.py; bench/crossings.toml holds the crossing corners |
| signoff/ | the configurations (pomra of kind models, sense_amp and column_mux of kind analog), the copy of the locked limits, and the pending list |
| doc/ | the design review table, the crossings table, layout plots and notes on design failures |
| tests/ | unit tests of the scripts, and the planted faults as patches |
