# VPRE in bursts of writes and reads

The project row holds VPRE within 50 mV of its level before the first access. The short whole-macro run (two writes, six reads) gave 71 mV at tt with the first self-timed circuit. VPRE at tt, read from that run's waveform:

| event | step of VPRE |
|---|---|
| one write | about -35 mV on 10 pF, some 350 fC |
| one read | about -17 mV, some 170 fC |
| recovery between accesses | 1.5 to 2 mV/ns |

A write pulls one data line and bitline of each bit to 0 V, and the twelve unselected bitlines of the row also fall while the wordline is up. The regulator only sources, and in a burst its pass device must carry the burst's average current. Its gate is held to VPRE by the 1 pF Miller capacitor, so VPRE sags by the change in V_SG that this needs until the OTA, with a 0.5 uA tail, has slewed the gate. This is the case of the review's row C4.

## Attempts
1. VPRE regulator alone with a burst of current pulses (16 writes of 230 fC, then 32 reads of 90 fC, every 10 ns): 90 mV at tt and 91 mV at ss with the first regulator; 77 mV with twice the VPRE decap; 57 mV with twice the decap and twice the bleed; 43 mV with three times the bleed and twice the OTA tail, at 23 uA of idle current instead of 9. A slew booster (a second, skewed pair on PG) gave 69 to 72 mV, and an OTA tail fed from a copy of the pass current either did nothing (1/20, 1/40) or locked VPRE near VDDP (1/5, 1/10).
2. In the macro the decap was doubled to about 10 pF and the bleed doubled: 71 mV at tt, 59 mV at ss, 70 mV at sf in the short run. The doubled bleed raised the idle current to about 15 uA and the read energy at 200 MHz to 2.06 pJ, over the locked 2 pJ, so the bleed went back to its first size, and later to half of it for the read energy (note on read energy), with an 80 kOhm rppd in series with the Miller capacitor for the phase margin that the larger decap and smaller bleed took away.
3. A pre-restore NMOS from VDDP on each data line, gate on VPRE, lifts a written line to about VPRE - Vt before the precharge takes over: 65 mV at tt, 57 mV at ss and 66 mV at sf in the short run, with the decap doubled and the bleed doubled; 84 mV at tt once the bleed went back.

The row stays in signoff/pending with the pattern's figures. What is left is a regulator that moves its pass gate within a few nanoseconds without idle current, for example an OTA tail that is raised only while accesses follow each other, or a pass device driven from the precharge timing.
