Design review
=============

The plan was reviewed once before any design work, by reviewers who had no part in it and got only the requirements and the plan. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan later added three cases (rows 13 to 15). The table keeps each finding with the case that showed it, its severity, the fix, and the test or run that covers it, with what that run gave. Each figure names the run that made it. Figures of the CI run of commit 45ad466 come from the schematic alone; those of later runs come from the schematic with the drawn sense amplifier and column mux extracted. "signoff sim" runs are single benches at one corner; "CI" is the whole `signoff run` of .ci/run.

.. list-table::
   :header-rows: 1
   :widths: 3 18 22 10 25 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by, and what it gave
   * - 1
     - Gating SAE through the tails' gate bias starves them
     - any corner, fast mode, one read every 10 ns: about 60 fC a read into four tail gates, 6 uA on average against 2 uA of bias, so the line sags and every bit fails
     - blocks the function and access rows
     - tail and cascode gates on static, decoupled lines; since the self-timed read, one tail per mode on its own line (VBNF, VBNL), each switched at its drain by its mode's enable (SAEF, SAEL). The MOS capacitor from SAE to VBN of the first circuit is gone (row C6)
     - pattern bench, both halves, at tt (function_typical) and every corner: 0 errors at tt in both halves (function_typical); 5 errors at ss in the first half, from a refused request after the first read that followed the writes (signoff/pending), 0 everywhere else
   * - 2
     - CI CPU time three to five times the plan's figure
     - about 2,800 devices at 8.5 us a device and iteration: 60 to 100 CPU minutes a pattern run
     - blocks every pattern row by time-out
     - one pattern run a corner covering both modes; energy in its own short bench; minutes set on the whole-macro benches; tolerances loosened (gear, reltol 1e-3, abstol 0.1 nA, vntol 0.1 mV, and at first trtol 10), which cut Newton iterations by a quarter on a 70 ns trial; trtol went back to its default of 7 after it stopped the sf, ss and standby runs. The second lever, d_cosim for the sequencer's next-state logic, would take out only a few gates, since the redesigned sequencer drives its outputs from its flops and gates directly; it was not applied. The first whole CI run did not finish in CI's two hours: the operating point at ss, ff, sf and fs took minutes to over half an hour of gmin stepping. The benches now hold only Q of each preset cell and give nodesets for the bias and VPRE loops (note on testbench failures)
     - the first tt pattern run, with the first sequencer (about 3,000 transistors), was stopped unfinished after 77 CPU minutes. The final netlist has 2,574 transistors (array 1,536, sequencer 506). In the CI run of commit 45ad466 the tt pattern run took 17,049 timepoints and 30 minutes with eight runs sharing eight cores, and the whole .ci/run took 64 minutes of wall time. That run still stopped in ngspice at some corners, and the ff pattern run did not finish in its 60 minutes; both stand in signoff/pending (note on testbench failures)
   * - 3
     - Read energy over budget
     - tt, fast, one read every 10 ns: the sequencer's flops alone cost more than their share, and the bitlines fully discharge
     - blocks read_energy_fast
     - request registers behind clock gates, D loaded only on writes, LP_WAIT counter gated; then fewer delay cells, lighter drivers and NOR-gated slow clocks in the sequencer
     - energy bench at tt (CI run of commit 45ad466): 1.949 pJ a read, of which the sequencer 0.878 pJ (a twin on its own supply); the steps are in the note on read energy
   * - 4
     - Stacked-diode cascode bias leaves no saturation window
     - ss 1.08 V 0 C: the pair's upper edge below the tail's lower edge, so the cascode falls into triode
     - breaks the specification's saturation condition
     - wide-swing cascode bias: VBC from a diode at the cascode's length stacked on a long device in triode, so the tail sits near V_DSsat + 50 mV (a single diode at a quarter of the cascode's W/L raised VBC by only 50 mV in weak inversion)
     - cm_shift bench at every corner, both modes (CI run of commit 45ad466): every device saturated at VPRE - 100 mV; least V_DS - V_DSsat 8.9 mV (tail, fs, fast), 18.6 mV (cascode, sf, fast), 124 mV (pair)
   * - 5
     - One inverter trip cannot match the balanced output in both modes
     - tt, low power, trip matched to fast mode: the pair's output device leaves saturation and the offset moves by about 5 mV for the 100 mV drop
     - blocks offset_shift_cm in one mode
     - the trip was first set above the low-power balanced output as planned; that left a fast-mode systematic offset of 8 to 15 mV that moved by 1.55 mV at sf. The output stage is now a copy of the mirror diode loaded by a cascoded sink that follows the tail line, so it trips at the balanced output in both modes (see Changes below)
     - cm_shift bench at every corner, both modes: largest shift 0.212 mV (sf, fast) against 1 mV; offset sigma over 100 samples 4.16 to 4.37 mV in both modes at every corner (CI run of commit 45ad466)
   * - 6
     - The array alone can exceed the standby limit
     - ff 1.32 V 70 C: 0.4 to 1.6 uA estimated for 256 cells
     - blocks standby_current
     - one cell measured first; the footer is built only if 256 cells exceed 0.8 uA
     - cell_leakage bench at ff (signoff sim): 1.157 nA a cell in either state, 0.296 uA for 256 cells, so no footer. Standby bench at ff (CI run of commit 45ad466): 0.334 uA, 0 retention errors
   * - 7
     - An sg13_lv header of the needed width leaks too much
     - ff 1.32 V 70 C: 0.01 to 1.4 uA over 50 to 190 um
     - risks standby_current
     - sg13_hv_pmos header, 400 um as planned (4.3 pA/um off at ff 70 C, 1.2 uA/um at 30 mV at ss 0 C), now 800 um (note on testbench failures), gate driven by a weak inverter; 5 pF VDDP decap
     - standby bench at ff (CI run of commit 45ad466): 0.334 uA, 0 retention errors
   * - 8
     - Fast access understated clock to SAE, and grows with the period
     - ss 1.08 V: 0.8 ns from the falling edge to SAE; access is T/2 + 2 ns and passes 6 ns below about 120 MHz
     - risks access_fast in use
     - budget 4.5 ns at 200 MHz; the README states that access times hold at 200 MHz and grow by half of any longer period
     - pattern bench at 200 MHz: access_fast_ns at most 4.41 ns (ss) where the runs finished, in the CI run of commit 45ad466; no value at sf and ff (listed)
   * - 9
     - Two planted faults could not fail their rows
     - a mirror at minimum length but the plan's width still gives 5.3 mV; one missing tie stays within LU.b of another
     - blocks the faults check
     - the mirror fault uses the device generator's default 0.15 x 0.13 um; the layout fault removes every tie
     - the mirror fault (tests/faults/mirror_default_size.patch, schematic and drawn cell) on both offset rows, and the layout fault (every substrate tie of the drawn amplifier left out) on the kit's DRC and the project's LU.b row: in the CI run of 645e68f the replica-margin fault and the mirror fault on the low-power row were caught, and the mirror fault on the fast row was not, because every ss sample gave the same offset at the loop's edge. With the offset bench's change in the next commit, signoff sim of the faulted copy gave 9.7 mV (ss) and 39.9 mV (tt) on the fast row, 20 samples each. The layout fault was caught by the kit's DRC (20 LU.b errors) and the project's LU.b row (19) in signoff run of sense_amp.toml. The logic fault waits for the logic bench (signoff/pending)
   * - 10
     - The VPRE regulator was tested where it cannot fail, and it cannot sink
     - ss 0 C: the pass device carries only leakage at its DC point while a precharge draws about 70 uA for 5 ns
     - risks the function rows
     - loads from ss 0 C leakage to the ff recharge average, each with and without the 40 lines; a 2 uA bleed; Miller compensation of about 1.4 pF and a 0.5 uA OTA tail
     - vpre_loop bench at every corner (CI run of commit 45ad466), four loads each: lowest phase margin 54.4 deg (tt), 60.7 (ss), 50.4 (ff), 55.1 (sf), 54.9 (fs)
   * - 11
     - The stacked replica's NMOS feed has no headroom
     - sf 1.08 V 70 C: the replica node about 25 mV above VDDP
     - risks the offset and shift rows at sf
     - margin by density alone; the stacked NMOS in an isolated p-well with its body tied to its source. The well's isolbox is left out of the schematic, because ngspice stopped on its junctions (note on the isolated p-well); it stands in signoff/pending
     - startup bench prints the feed's V_DS: replica feed V_DS 206 mV at sf, 231 to 277 mV at the other corners (CI run of commit 45ad466)
   * - 12
     - No start-up was planned or locked
     - sa_bias and vpre_gen from a supply ramp
     - blocks a check that the specification names
     - start-up path in sa_bias; line decaps sized so the lines settle within 1 us
     - startup bench at every corner (CI run of commit 45ad466), 10 ns and 10 us ramps: worst 844 ns (ss, 10 ns ramp) and 915 ns (ff, 10 us ramp) of 1000
   * - 13
     - A write can overwrite another word in its row
     - the last access used column 0; a write of row 5, column 1 whose WDE arrives before the new mux select pulls a column 0 bitline low through the old switch, and the cell at row 5, column 0 flips when its wordline rises
     - corrupts stored data
     - WL_EN and WDE rise only after delay cells that outlast the row and column decode (0.5 to 0.7 ns after RA and CA at every corner in the sequencer bench)
     - pattern bench: every consecutive pair of writes changes column, all 256 cells are preset, and every cell is checked at the end; in the CI run of commit 45ad466, 0 errors at tt, ss and fs; the sf run stopped in ngspice and the ff run did not finish, so they gave no count (listed under function_corners)
   * - 14
     - At a slow clock the floating bitlines leak while the latch is open
     - 32 kHz, ff 1.32 V 70 C, a read whose 15 column neighbours hold the opposite value: the high bitline leaks away within about 10 us and Q can flip before LAT_EN falls
     - wrong read data at a legal clock
     - first, the wordline stayed high until LAT_EN fell. Since the self-timed read the wordline is a short pulse and the latch closes a few nanoseconds after the edge at any clock, so the bitlines float only for that time
     - slow_read bench at ff (project rows slow_clock_read and slow_clock_access): 0 errors and 2.12 ns from the clock to valid data (signoff sim of the commit after 645e68f; the CI run of 645e68f stopped in ngspice there)
   * - 15
     - The 1 us wake time is not guaranteed
     - ss 1.08 V 0 C: 300 ns for VDDP to rise and up to 900 ns for the bias to settle, so the first reads after RST_N can use an unsettled tail and VPRE
     - wrong reads after wake
     - the standby bench wakes through the real header with RST_N raised exactly 1 us after SLEEP falls, reads four words (one in each mux column) from the first accepted edge, and checks every cell, at every corner (project row wake_retention_corners); the clock is held low through sleep and wake
     - standby bench at every corner: 0 retention errors at every corner in the CI run of 645e68f

Changes after the review
------------------------

The first circuits changed the plan in the places below. The changes of the self-timed read were reviewed in turn (rows R1 to R10 at the end).

- The sense amplifier's output stage is no longer an inverter whose trip sits at or above the low-power balanced output. It is a PMOS copy of the mirror diode at half its size, loaded by a cascoded sink at a quarter of the tail's size on the same VBN and VBC lines. The stage therefore trips at the balanced output of the mode in use, and the fast-mode systematic offset of 8 to 15 mV, which moved by 1.55 mV at sf for the 100 mV drop, is gone. The sink draws current only while SAE is high and X is low.
- The output of that stage returns to zero between reads. A local SAE inverter drives an NMOS that clears OUT while SAE is low, and a PMOS in series with the output PMOS's drain disconnects it over the same time. Without this the low-power reads of 0 relied on the sink's 0.25 uA and came too late (note on low-power reads of 0). A read of 1 after a read of 1 now takes Q low at the start of the read until the amplifier resolves.
- The isolbox of vpre_gen's replica NMOS is left out of the schematic. Its kit model stopped ngspice's transient with the n-well on VDDP, on NR and on VDD in turn. The replica NMOS keeps its body on its source.
- The first circuit carried a MOS capacitor from SAE to VBN in each amplifier. The review of that circuit (C6) showed that it overshot, and it was removed when each mode got its own tail and line (note on the tail switch kick).
- The pair is 4/0.5 um (two fingers) and the mirror 4/0.25 um (two fingers). The wider mirror lowers V_SG3 by about 100 mV, which recentres the window, and VPRE rose with it (0.92 V at tt, 0.81 V at ss).
- The sequencer captures its request, LP included, in latches that are open while CLK is low and READY is high, so RA and CA reach the decoders before the capturing edge. Since the self-timed read, WL_EN is a pulse from taps of a delay chain, sense enable follows its cut, and a replica amplifier closes the data latches (rows C1 and S1). The sequencer uses no tie cell, because the kit's tie cell stalled ngspice when a latch opened onto it.
- In the first circuit the wordline stayed high until LAT_EN fell (row 14), so the bitlines swung fully in every read. The self-timed read ends that (row C1).
- The precharge devices are 0.5 um and the equalizer 0.3 um, because the higher VPRE gives them more gate drive, a self-timed read leaves only a few hundred millivolts to restore, and PRE_B was one of the larger energy items.
- The header is 800 um, twice the plan's width, with its gate inverter twice as wide. Behind the 400 um header VDDP dipped at each sense edge, and the whole-macro runs at ss and sf stopped there (note on testbench failures).
- The cell leakage measured at ff did not call for the array footer, so the array runs from VSS and the footer was not built.

Review of the first circuit and of the self-timed read
------------------------------------------------------

The first circuit was reviewed once more from its netlists and measured figures (C1 to C6), and the self-timed read that answered C1 was reviewed in turn (S1 to S5). Both reviews worked by hand calculation. Figures below come from the CI run of commit 645e68f (``.ci/run`` on a clean clone, every corner of the lock) unless a note is named, from the schematic except the drawn sense amplifier and column mux, which are simulated extracted.

.. list-table::
   :header-rows: 1
   :widths: 3 18 22 10 25 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by, and what it gave
   * - C1
     - Read energy and access grow with the clock period
     - tt, fast: SAE and LAT_EN high from the falling edge to the next rising edge, the held wordline discharges every bitline, about 30 fJ per ns of period
     - the main figure and access fail at the clocks a battery microcontroller uses
     - self-timed read: the wordline is a pulse cut by a delay tap, SAE follows one gate later, and the data latches close when a replica amplifier has resolved (note on the self-timed read)
     - energy bench at tt: 1.982 pJ at 200 MHz and 2.700 pJ at 20 MHz (fast); slow_read at ff: clock to valid data 2.12 (signoff sim of the next commit, whose slow-clock deck steps its reads at 0.1 ns; the CI run of 645e68f stopped there in ngspice) ns in a 32 kHz cycle
   * - C2
     - A low-power read costs more than a fast one
     - tt, 200 MHz: two more cycles of clock and idle current against a small saving in tail current
     - the low-power mode saves nothing
     - the read ends at the first edge after its latch has closed
     - energy bench at tt: low-power 2.381 pJ at 200 MHz and 2.498 pJ at 20 MHz, against 1.982 and 2.700 pJ fast. At 200 MHz a low-power read still costs more, because its clock runs for more cycles while its tails resolve slowly; at 20 MHz it costs less. Both are printed, not bound
   * - C3
     - LP is not latched
     - an LP change 0.15 ns after a capturing edge turned a fast read into a slow one and moved the tail line in mid-read
     - wrong access length and lost requests
     - LP in a request latch like A and WE; the enables SAEF and SAEL are decoded from the latched mode
     - pattern bench: LP rises 0.15 ns after the edge that accepts the last fast read of the first half, and every read checks that the other mode's enable stays low; 0 errors in the first half at tt, ff, sf and fs; the 5 errors at ss came from the first read after the writes, not from the mode change (function_corners in signoff/pending)
   * - C4
     - VPRE moves by about 0.1 V per read and at the start of a burst
     - every read discharged 0.5 pF of lines; the pass device needs more gate drive at a burst, slewed slowly
     - the pair and tail leave their window
     - smaller swings from the self-timed read; VPRE decap 10 pF instead of 5 pF; a pre-restore NMOS from VDDP on each data line lifts a written line to about VPRE - Vt, so the regulator restores only the rest
     - pattern bench prints vpre_error_mv at every corner: 99 mV (fs) to 133 mV (ff). Not met: each write still draws about 350 fC and each read about 170 fC from VPRE at tt, and the regulator's OTA slews its gate too slowly for a burst (note on VPRE in bursts); listed in signoff/pending
   * - C5
     - The start-up row cannot fail on a bias that never starts
     - injector removed: every node frozen after the ramp, both criteria met at once
     - start-up not shown
     - the startup bench bounds the final tail current (5 to 20 uA fast, 0.5 to 2 uA low power) and VPRE (above 0.55 V and at least 100 mV below VDDP), in both modes
     - startup bench at every corner, both modes, both ramps: settling in 920 ns (fast) and 930 ns (low power) at worst, both at ff with the 10 us ramp; fast tails 9.4 to 14.9 uA, low-power tails 1.15 to 2.15 uA, VPRE 0.77 V or more and at least 203 mV below VDDP. With the injector removed, an earlier form of the circuit settled in 1127 ns and 1234 ns at ss and failed both settling rows (note on start-up bounds)
   * - C6
     - The tail line jumps at every sense
     - tt: VBN up 96 mV within 2 ns of SAE rising, down 143 mV after it falls
     - the tails sense at about twice their design current
     - one tail per mode on its own static line, with its enable switch at the tail's drain; the SAE-to-VBN capacitor removed (note on the tail switch kick)
     - pattern bench prints each line's largest departure at every corner: at most 18 mV on the fast line and 23 mV on the low-power line, both at ff, against 96 mV and 143 mV in the first circuit
   * - S1
     - A resolve delay sized at ss closes the latch too early at tt and fs
     - tt, fast read of a 1: 1.24 ns to resolve against a chain of 1.05 ns
     - every fast read of a 1 fails at tt and fs
     - the latch is closed by a replica amplifier on the same enables and bias lines, whose input device is twice as wide on one side, so it resolves later than a real amplifier with 60 mV in either mode; no delay chain sets the resolve time
     - pattern bench prints the resolve margin, the time from the last Q bit settling to LAT_EN falling, at every corner: at least 0.27 ns in fast mode and 0.03 ns in low-power mode, both at fs. The low-power margin is thin there
   * - S2
     - An LP-to-fast change starves the tails for the next fast read
     - tt: the shared line 27 mV low with a 50 ns time constant
     - function rows fail at the mode change
     - a tail per mode on its own static line, selected at its switch; the output sinks likewise
     - pattern bench: the mode changes in both halves at every corner read back with the counts under C3
   * - S3
     - Starting the pattern in sleep costs more CPU time than it saves
     - the standby deck's sleep and wake cost about 17 CPU minutes a corner with the clock running
     - CI over two cores' 120 minutes
     - the pattern starts awake from nodesets; the wake runs in its own bench with the clock held low until just before RST_N rises, and reads four words
     - CPU minutes of each bench in the README, from the same CI run
   * - S4
     - A wordline that falls only at SAE still swings the unselected bitlines
     - tt: about 70% of the old charge on twelve unselected bitlines
     - energy and VPRE ripple barely improve
     - WL_EN falls at a tap of the chain, and SAE rises a buffer and three gates later
     - bitline differential at SAE: 107.8 mV (fs) to 207 mV (ff) in fast mode and 103.8 to 182 mV in low-power mode, where every request was accepted; an unselected bitline still swings by 668 mV at tt (energy bench) (pattern bench); energy under C1
   * - S5
     - Read energy still grows with the period
     - about 6 uA of idle current costs 14 fJ per ns
     - the main figure fails at slow clocks
     - reads end at the first edge after the latch closes; the bias and regulator idle near 6.6 uA
     - energy bench at 20 MHz, the project's stretch row read_energy_fast_20mhz: 2.700 pJ against 2 pJ, printed only

Review of the changes
---------------------

The self-timed read and the changes around it (wordline pulse, replica amplifier closing the latches, one tail per mode with its switch at the drain, the X/Y equalizer, the write pulse, the write driver's pre-restore, the VPRE decap, the mode latches' reset) were reviewed from their sources on commit e7b15c4, by a reviewer that had written none of them. It ran short simulations of its own, about 5.5 CPU minutes in all: an amplifier bench (sa_bias and vpre_gen schematics, real amplifiers with floating 30 fF inputs and the replica with both inputs on VPRE), a closed loop of that bench with the sequencer's last gates and the data latches, and the sequencer alone at tt. "Extracted" there means the drawn sense amplifier's extracted netlist and "schematic" the replica, as the whole-macro benches run them. It did not run Monte Carlo, any whole-macro bench or the sequencer at other corners. Times are from SAE at 50%.

.. list-table::
   :header-rows: 1
   :widths: 3 18 22 10 25 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by, and what it gave
   * - R1
     - The replica closes the latches as a drawn amplifier with 75 to 100 mV resolves, not 60 mV
     - fs, low power: replica 8.74 ns, extracted amplifier with 100 mV 8.74 ns. Closed loop at fs in low-power mode: 104 mV (the pattern's smallest) reads right, 74 mV (104 mV less six offset sigmas) reads a 1 as 0, OUT crossing 0.20 ns after LAT_EN fell. Schematic against schematic the replica matches an amplifier with about 5 mV, so the margin comes from the drawn amplifiers' wiring, not from the skew
     - reads fail at fs in low-power mode: with device mismatch on ordinary samples, whose failing amplifiers have input differentials well above six offset sigmas, and not only for a six-sigma amplifier at the smallest differential
     - not built: draw the replica from the amplifier's layout and simulate it extracted, then size its skew (or a delay after RESOLVED) for 60 mV with the drawn wiring. A later close keeps the tails on longer, and the fast read energy stands at 1.98 pJ of 2, so the sequencer's share (about 1.1 pJ) must come down with it. A read_write case with 30 mV in series with one amplifier's input, at ss and fs in both modes, would cover it
     - signoff/pending (replica_margin); the pattern's resolve margin in low-power mode was 0.02 ns and -0.02 ns at fs in the two halves of a signoff sim before this review, with 0 errors; a signoff sim of the pattern at fs with six mismatch samples on commit 39f740e (outside CI): one sample of six misread five low-power words at 106 to 161 mV, their amplifiers' outputs crossing half VDDP 0.09 to 0.21 ns before LAT_EN fell
   * - R2
     - A replica whose offset opposes its skew never resolves, and the read never ends
     - schematic, SAE held high: fs fast, no RESOLVED within 12 ns at -40 mV; fs low power, none within 30 ns at -30 mV; ss low power, none at -25 mV. The replica's offset sigma is about 4.6 mV by the offset equation, so this is five to six sigma
     - READY stays low until reset, on a rare die
     - not built: a timeout that ends the read after a number of clock edges (the plan's LP_WAIT counter), or RESOLVED ORed with a long tap of the chain
     - signoff/pending (read_timeout)
   * - R3
     - Only the smallest bitline differential is checked
     - the plan asks for under about 300 mV at the fastest corner; the crossing run gave a smallest of 268.8 mV at ff 1.08 V 70 C with the highest resistors, and the largest was not printed
     - the differential at ff could exceed its budget unseen, which costs energy and VPRE ripple
     - the pattern bench now also prints the largest differential in each mode
     - pattern bench, largest_differential_fast_mv and largest_differential_lowpower_mv at every corner, printed with no row (README)
   * - R4
     - The first read of each half is not timed
     - the first read after the writes, which is the slowest (its latch closed 4.75 ns after the edge at ss), leaves some Q bits where reset left them, so the bench takes no access time from it
     - access figures may miss the slowest read
     - not in: a lead read of a word outside the pattern that holds the complement of the first read after the writes makes that read change every Q bit. signoff sim at reltol 2e-3 gave 0 errors and timed it (fast 3.85 ns at ss, where 3.71 ns was the slowest timed read; low power 7.95 ns at fs), but in the CI run of commit 770b75f, with the pattern at reltol 2e-3, both ff runs stopped in ngspice at the sleep controller's internal node, and the pattern went back to the decks of the CI run that passed
     - signoff/pending (first_read_timing)
   * - R5
     - The resolve margin cannot tell a pass from a fail
     - it runs from Q crossing half VDDP to LAT_EN falling, and was -0.02 ns at fs in a run with 0 errors
     - a misleading figure
     - it is printed for information only and no longer named a margin in the README; an input-referred margin belongs with R1
     - README and datasheet wording
   * - R6
     - The write pulse is not measured against the cell's flip time
     - tt: WL_EN high 0.69 ns and WDE 0.64 ns in a write; the plan quoted 2.5 ns for the first write driver at sf 1.08 V 70 C
     - a write could fail at sf with a weak cell
     - not built: a bench at sf 70 C timing the cell's flip against the WDE window, with the cell's pull-up skewed by three sigma
     - the pattern writes correctly at sf (0 errors); signoff/pending (write_margin)
   * - R7
     - No read follows a write on the same data lines
     - every read after a write in the pattern and the read_write bench used another mux column, while a write leaves its data lines and bitline at full swing
     - untested case
     - the pattern's first fast read is now of word 3, in the mux column of the last write
     - pattern bench, first half, every corner (CI)
   * - R8
     - VPRE and the unselected bitlines leave their budgets
     - VPRE departs by up to 145 mV (ff), against about 20 mV of spare window on each side; an unselected bitline swings 668 mV at tt
     - offset and speed in bursts lie outside what was characterised
     - as in the note on VPRE in bursts; not met
     - signoff/pending (vpre_error, vpre_error_inverse)
   * - R9
     - Read energy has 1% of headroom with the replica still a schematic
     - 1.982 pJ at tt; a drawn replica adds its wiring, perhaps 0.045 pJ by the note on read energy (the reviewer's estimate, not a run)
     - the main figure may fail once the replica is drawn
     - comes with R1
     - energy bench: 1.994 pJ at tt (CI run of commit 55e0d40), after SAEL moved to a NOR gate
   * - R10
     - Documents behind the design
     - the plan still lists the LP_WAIT counter and the switch at the tail's source; the sequencer's comment called 60 mV the margin; the README said a fast read always takes 2 cycles; Q changes when LAT_EN opens, 0.2 ns before SAEF rises; no hold time was stated for the request inputs
     - documentation
     - the sequencer's comment and the README and datasheet corrected; the plan is a shared document and is left as it is
     - README, datasheet
   * - R11
     - SAEL rose before the wordline fell
     - the model's column run (sequencer gates driving the real wordline and SAE loads): SAEL 12 to 72 ps before the wordline fell at tt, ss, ff and sf, and 41 ps after at fs; the fast path was about 100 ps slower
     - the plan's order broken in low-power reads; the cell still pulls its bitline for those picoseconds while the slow amplifier starts
     - SAEL now comes from the same gate as SAEF (a NOR with an inverted mode input), so both enables rise together after the wordline has fallen
     - logic bench (0 failures); project rows sae_after_wordline_fast and sae_after_wordline_lowpower on the model's column run, at least 0 ns at every corner; signoff sim at ss: SAEL 0.12 ns after the wordline fell, where it was 0.025 ns before it
   * - R12
     - The whole-macro benches' 0.1 ns step does not resolve the wordline pulse
     - the model's column deck at tt: 212 mV of differential at SAE with a 5 or 10 ps step, 244 mV at 0.1 ns (gear)
     - the pattern's bitline differentials may read high by up to about 15%
     - none in the whole-macro benches, where a finer step costs CPU time beyond the budget; the model's column run gives the differential with a fine step at every corner, and the datasheet quotes both
     - model bench, bitline_differential_fast_mv and bitline_differential_lowpower_mv at every corner (CI)
   * - R13
     - Read energy taken early in a burst, on two words
     - tt, 200 MHz: the pattern's 16 words after eight settling reads drew 2.036 pJ a read
     - misses read_energy_fast
     - three cells out of the sequencer's chain
     - energy_stream bench: 1.970 pJ (CI run of commit aeebe4c)
