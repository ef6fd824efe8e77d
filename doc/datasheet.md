# Pomra: 256-bit SRAM macro, IHP SG13G2, 1.2 V

Pomra is a synchronous 64-word by 4-bit SRAM for a battery microcontroller on IHP SG13G2. Its array is 16 x 16 sg13_lv 6T cells on the always-on supply VDD, and its periphery runs from VDDP, which an internal header cuts off in sleep. Reads are self-timed, so a read costs the same energy and gives valid data at the same time after the clock edge at any clock frequency up to 200 MHz. Two sensing modes trade access time against tail current, and the array keeps its data in sleep at under 1 uA.

The macro is a design at transistor level. The sense amplifier and the column mux are drawn and checked (DRC and LVS against the kit's decks), and every other block is a schematic with estimated wire loads. There is no layout of the whole macro yet, and no LEF or Liberty view, so it cannot be placed by a flow as it stands. Every figure below says which of these it comes from.

## Block diagram

```
 CLK RST_N CE WE LP A[5:0] D[3:0]          SLEEP
   |                                        |
 +-v----------------------------+     +-----v------------+
 | sequencer (std cells, VDDP)  |     | sleep_ctrl (VDD) |--> CLAMP --> every WL
 |                              |     | header  VDD->VDDP|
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
 | sa_bias    |--->|                 |                            |
 +------------+    +---------------------------------------------+
```

Each of the four bits has a 4:1 column mux, a write driver, a sense amplifier and a data latch. The bitlines are precharged to VPRE, a level that vpre_gen copies from a replica of the amplifier's pair and mirror, so the input pair stays saturated from 1.08 V and 0 C to 1.32 V and 70 C. In fast mode the cascode tail sits at the edge of saturation at fs and ss, which is listed as not met. sa_bias sets the tail currents from an rppd reference: 10 uA in fast mode and 1 uA in low-power mode, each on its own static bias line.

The sense amplifier is a mirror-loaded NMOS pair (4/0.5 um, two fingers a side) with a cascode tail for each mode, each switched at its drain by its mode's enable, and an output stage that copies the mirror diode, so it trips at the balanced output of the mode in use. Its output returns to zero between reads.

![Sense amplifier schematic](sense_amp_schematic.svg)

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | clock, 200 MHz at most; an access starts at a rising edge |
| RST_N | in | asynchronous reset, active low; held low through wake |
| CE | in | access request, taken at a rising edge while READY is high |
| WE | in | 1 for a write, 0 for a read |
| LP | in | 1 selects low-power sensing; taken with the request |
| A[5:0] | in | A[5:2] selects the row, A[1:0] the column of the 4:1 mux |
| D[3:0] | in | write data |
| Q[3:0] | out | read data, 10 fF load; valid from the access time until the next read's LAT_EN rises |
| READY | out | high while a new request can be taken |
| SLEEP | in | 1 turns VDDP off; the array keeps its data |
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V; VDD stays on |

## Reads and writes

A, WE, D, LP and CE pass through latches that are open while CLK is low and READY is high, and they are taken at the rising edge. The benches present each request from the falling edge before that edge to the falling edge after it, 2.5 ns of setup and of hold at 200 MHz. Shorter setup or hold was not simulated at transistor level. In the flow the request inputs are constrained to arrive at most 2 ns after the previous rising edge.

```
             edge 0          edge 1          edge 2
CLK      ____/‾‾‾‾‾‾\_______/‾‾‾‾‾‾\_______/‾‾‾‾‾‾\____
CE, A    ==X  request  X=================X  next request
READY    ‾‾‾‾‾\_______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
PRE_B    _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________/‾‾‾‾
WL       _______/\______________________________/\___     read: short pulse
SAE      _________/‾‾‾\__________________________/‾‾\     until the replica resolves
LAT_EN   _________/‾‾\___________________________/‾‾\
Q        ===========X   data (access time after edge 0)
```

At the capturing edge PRE_B turns precharge off and the wordline rises a decoder delay later. In a read the wordline falls again after one more delay cell, when the selected cells have parted the bitlines by about 120 to 375 mV (pattern bench, every corner). Sense enable follows about one decoder delay later, and the data latches are transparent while it is high. A fifth amplifier with a skewed pair sits on the same enables and bias lines, and when it has resolved, the latches close, sense enable falls and precharge resumes. The read ends at the first rising edge after that, and READY is high for the next cycle. A fast read takes 2 cycles at 200 MHz, and a low-power read 3. A read whose tail has idled since the last read in its mode, after writes or a mode change, is slower and can take one cycle more (fast) or two more (low power) at ss, because its tail and cascode start from sources that floated up. Always wait for READY before the next request.

A write keeps its wordline up for a longer tap of the same chain while the write driver pulls one data line of each bit to VSS. A pre-restore device then lifts the data lines back towards VPRE before the precharge takes over. A write takes 2 cycles.

Q changes when the next read's LAT_EN rises, about 0.2 ns before its sense enable, and the amplifier's output returns to zero between reads. A bit that reads 1 twice in a row therefore dips low from that point until the amplifier resolves, about 1 ns in fast mode and 2 to 4 ns in low-power mode.

![Two fast reads](read_waveform.png)

## Operating modes

| mode | how | what it does |
|---|---|---|
| fast | LP = 0 with the request | 10 uA tails; shortest access |
| low power | LP = 1 with the request | 1 uA tails; longer access, read energy close to the fast mode's |
| sleep | SLEEP = 1 | VDDP off, every wordline clamped low, the array keeps its data; Q is not held |
| wake | SLEEP = 0 with RST_N low, then RST_N = 1 after 1 us | VDDP, the bias lines and VPRE settle; READY rises on the second rising edge after RST_N |

LP is taken with the request, so a change that arrives just after a capturing edge applies from the next access. Each mode has its own static tail line, so the first read after a mode change needs no settling time beyond the cold-read cycle above.

To enter sleep, wait for READY, then raise SLEEP. To wake, hold RST_N low, lower SLEEP, wait 1 us, then raise RST_N. Hold the clock low through sleep and wake, as the wake bench does; a running clock there was not simulated with this circuit.

## Results

Every figure comes from one CI run, `.ci/run` on a clean clone with an empty HOME (`signoff run signoff/pomra.toml`), at the five corners of the lock: tt 1.20 V 27 C, ss 1.08 V 0 C, ff 1.32 V 70 C, sf 1.08 V 70 C and fs 1.08 V 0 C, with the worst corner named. "Schematic" means every block from its schematic with estimated wire loads, except the drawn sense amplifier and column mux, which are simulated from their extracted layouts. "Model" is the offset model, with its gm and operating points from block runs of the same netlists. The run is the CI run of commit aeebe4c.

### Function and timing

| row | limit | figure | worst corner | from |
|---|---|---|---|---|
| read-back errors, pattern at tt (function_typical) | 0 | 0, without device mismatch (low-power reads with mismatch: Not met and not built) | tt | schematic |
| read-back errors, pattern at every corner, both halves (function_corners and own row) | 0 | 0, without device mismatch; with it, low-power reads at fs fail (Not met and not built) | every corner | schematic |
| wake: cells lost or words misread with RST_N 1 us after SLEEP falls (own row) | 0 | 0 | every corner | schematic |
| clock to valid data, fast, reads that follow a read in the same mode (access_fast) | 6 ns | 3.67 ns (tt 2.69, ff 2.16) | ss | schematic |
| clock to valid data, fast, stretch | 4 ns | not met: the first read after writes or a mode change is slower than 4 ns at ss (4.42 ns fast in a run outside CI of two writes and then a read that raises every Q bit), and the pattern does not time it | ss | schematic |
| clock to valid data, low power, reads that follow a read in the same mode (access_lowpower) | 25 ns | 7.42 ns (tt 5.59, ff 4.27) | ss | schematic |
| read with a 32 kHz clock, opposing column neighbours (own rows) | 0 errors, 6 ns | 0 errors, 2.17 ns | ff | schematic |
| bitline differential at sense enable, fast (stretch, at least 0) | | 118.4 mV | fs | schematic |
| bitline differential at sense enable, low power (stretch) | | 122.4 mV | fs | schematic |
| bitline differential over offset sigma, fast (goal) | 6 | 24 | | schematic |
| bitline differential over offset sigma, low power (goal) | 6 | 24 | | schematic |
| VPRE departure from its level before the first access (own rows) | 50 mV | 133 mV | ff | schematic, not met |
| sense enable after the wordline falls, fast and low power (own rows, model's column run) | 0 ns | 0.142 ns, 0.125 ns | ff | schematic |

The smallest bitline differential at sense enable ranges from 118 mV (fs) to 202 mV (ff) over the corners and modes, and the largest is 375 mV at ff, above the plan's "about 300 mV". The whole-macro benches run at a 0.1 ns maximum step, which does not resolve the 0.2 to 0.4 ns wordline pulse; the model's column run at a 10 ps step gives a smallest fast differential of 129 mV at fs against the pattern's 118.4 mV there.

### Energy and power

| row | limit | figure | corner | from |
|---|---|---|---|---|
| read energy, fast, 200 MHz, two words (read_energy_fast) | 2 pJ | 1.925 pJ (sequencer 1.039 pJ) | tt | schematic |
| read energy, fast, 200 MHz, the pattern's 16 words after eight settling reads (own row) | 2 pJ | 1.970 pJ mean, 2.048 pJ for the costliest read | tt | schematic |
| read energy, fast, 20 MHz, two words (own stretch row) | 2 pJ | 2.646 pJ, not met | tt | schematic |
| read energy, low power, 200 MHz, two words | | 1.865 pJ | tt | schematic |
| read energy, low power, 20 MHz, two words | | 2.432 pJ | tt | schematic |
| standby current in sleep (standby_current) | 1 uA | 0.337 uA | ff | schematic |
| retention in sleep (standby_retention) | 0 | 0 | ff | schematic |

Each read is measured from its capturing edge to the next one, so its energy includes the idle bias over its cycles. In both streams every Q bit changes on every read, Q0 to Q3 and READY carry 10 fF each, and the inputs reach the macro through 500 Ohm and the clock through 200 Ohm, with 0.1 ns edges, from sources outside VDD. The energy bench writes two words and then alternates word 0 (row 0, mux column 0) and word 5 (row 1, mux column 1), so only A0 and A2 change, and it measures reads 2 to 5 of each burst. Those first reads of a burst still take part of their bitline restore from VPRE's decap. The energy_stream bench reads the same two words eight times, until the energy a read has settled, and then the pattern's 16 words in order (row k, mux column k mod 4), with the checkerboard preset. From one request to the next, 2 to 6 address bits change, 3.4 on average with the wrap from word 15 to word 0. Each changing bit costs about 30 fJ, so a read costs 1.92 to 1.94 pJ where two bits change and 2.04 to 2.05 pJ where six do.

At 20 MHz the idle current of sa_bias and vpre_gen (about 6.6 uA) adds about 14 fJ for every nanosecond of period. An unselected bitline swings by 673 mV in a fast read at tt.

### Sense amplifier, bias and regulator

| row | limit | figure | worst corner | from |
|---|---|---|---|---|
| offset sigma, fast, 100 samples (offset_sigma_fast) | 8 mV | 5.02 mV | sf | schematic, amplifier extracted |
| offset sigma, low power, 100 samples (offset_sigma_lowpower) | 8 mV | 5.05 mV | ss | schematic, amplifier extracted |
| offset sigma, fast, model (stretch) | 8 mV | 4.80 mV | sf | model |
| offset sigma, low power, model (stretch) | 8 mV | 4.86 mV | ss | model |
| model against transistors, fast (goal) | 20% | 4.5% | sf | model |
| model against transistors, low power (goal) | 20% | 3.8% | ss | model |
| offset shift for a 100 mV common-mode drop (offset_shift_cm) | 1 mV | 0.220 mV | sf, fast | schematic, amplifier extracted |
| VPRE loop phase margin (vpre_phase_margin) | 45 deg | 49.4 deg | fs | schematic |
| bias and VPRE settling from a VDDP ramp (bias_startup, own row in low power) | 1000 ns | 918 ns, 928 ns | ff, 10 us ramp | schematic |
| tail current after start-up, fast and low power (own rows) | 5 to 20 uA, 0.5 to 3 uA | 9.4 to 14.9 uA, 1.15 to 2.15 uA | | schematic |
| VPRE after start-up and its headroom under VDDP (own rows) | 0.55 V, 100 mV | 0.77 V or more, 203 mV or more | fs, sf | schematic |

The model's offset is the pair's threshold term (3.9 mV, each side 2 um^2), the mirror's (2.5 to 2.9 mV, with gm_p/gm_n of 0.82 to 0.92), the current factor's (0.4 to 0.7 mV) and the output stage's (0.35 to 0.5 mV, through a first-stage gain of 11 to 14). Its noise is an estimate from ngspice .noise at the trip point, integrated to 1/(2 x resolve time), because ngspice has no periodic noise analysis: 0.40 to 0.62 mV input-referred. The rppd of sa_bias carries 7.5 to 9.3% of the noise on the tail line, and its share at the input is under 1 uV, since it arrives as common mode. With the differential of the model's column run, the predicted failure rate per sense is 10^-116 at worst (fs, low power) and 10^-114 for the whole array, counting its 256 bits as independent senses.

In fast mode the tail's V_DS sits 21 mV under V_DSsat at fs and 7 mV under at ss (offset bench probes), against the plan's 50 mV above. The common-mode row is still met, with 0.22 mV.

### Sequencer

| row | limit | figure | from |
|---|---|---|---|
| logic bench failures (logic_bench_failures) | 0 | 0 | Icarus, synthesised netlist, typical Liberty delays |
| unknown outputs after reset (logic_reset_unknowns) | 0 | 0 | Icarus |
| route and KLayout DRC violations (flow_route_violations) | 0 | 0 | OpenROAD flow |
| setup slack, slow and fast corners, 5% derate | 0 ns | 0.203 ns | OpenROAD flow |
| hold slack, slow and fast corners, 5% derate | 0 ns | 0.052 ns | OpenROAD flow |
| clock period, derate | 5 ns, 5% | 5 ns, 5% | OpenROAD flow |

The KLayout DRC of the flow runs without the deck's density rules, which hold for a whole die with its fill. The SDC treats RESOLVED and RST_N as asynchronous and declares one false path, from the write and LP latches to the array lines, because those latches only change while the access chain is idle.

### Planted faults

Each fault is a patch applied to a copy, and each made its check fail in the same run: the mirror at 0.15 x 0.13 um (offset sigma up to 64 mV fast and 50 mV low power, and the model's offset 10 to 335 mV), the replica margin dropped (offset shift 2.2 mV at sf), every substrate tie of the sense amplifier left out (the kit's DRC and the project's LU.b check), and SAE raised with WL_EN (622 logic bench failures).

## Not met and not built

- VPRE departs from its level by up to 133 mV (ff) in bursts of writes and reads, against the project's 50 mV. Each write draws about 350 fC from VPRE and the regulator's OTA slews its pass gate too slowly; three attempts are in the notes.
- The replica closes the data latches about when a drawn amplifier with 75 to 100 mV resolves, because the replica is still a schematic. With device mismatch, whole-macro reads in low-power mode at fs fail on ordinary samples, not only for an amplifier with a six-sigma offset at the smallest differential: mismatch spreads the amplifiers' resolve times around the replica's by more than the replica's skew covers, so amplifiers with input differentials well above six offset sigmas are still resolving when the latches close. In a signoff sim of the pattern at fs with six mismatch samples (seeds 1 to 6, on the netlists of commit 39f740e, outside CI), one sample misread five of its 16 low-power words, the first low-power read after the fast half among them, and the other five read every word right. The failing amplifiers had 106 to 161 mV at their inputs at sense enable, over 20 offset sigmas, and a rerun of that sample with the amplifiers' outputs probed showed them crossing half VDDP only 0.09 to 0.21 ns before LAT_EN fell, where every 1 read right in that half crossed 0.29 ns or more before. Another sample read its smallest differential, 93 mV, right. Fast mode read all six samples without error (design review, row R1).
- A replica whose own offset opposes its skew by 25 to 40 mV (five to six sigma) never resolves, and READY then stays low until reset. There is no timeout.
- No bench times a cell's flip against the write pulse at sf with a weak cell.
- The first read after writes or a mode change, the slowest one, is slower than the 4 ns stretch row at ss, and the pattern does not time it, because some of its Q bits stay where reset left them (design review, row R4). The access figures above are for reads that follow a read in the same mode.
- In fast mode the tail runs at the edge of saturation at fs and ss (above).
- The fast read at 20 MHz costs 2.65 pJ against the project's 2 pJ stretch row.
- There is no layout of the macro beyond the sense amplifier and the column mux, and no LEF, Liberty or Verilog view for integration. The isolbox of vpre_gen's replica NMOS is left out of the schematic.
- CI took 328 CPU minutes against a budget of 160, and 82 minutes of wall time on eight cores, so it does not fit CI's 120 minutes on two.

## Plots

![Offset of the transistors against the model](offset_histogram.png)

![Read energy against clock frequency](read_energy.png)

![Pattern figures at each corner](corners.png)

The drawn sense amplifier and column mux:

![Sense amplifier layout](sense_amp_layout.png)

![Column mux layout](column_mux_layout.png)

The plots are generated by doc/plots.py from the output of the CI run named above (signoff's spec/values.csv and the run folders), and the layouts by layout/plot_layout.py from the built GDS.
