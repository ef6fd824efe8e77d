# Dummy fingers in the drawn sense amplifier

## Cause
The input pair, the mirror, the tails and the sink pair each have a dummy finger at both ends of their common-centroid row. In the first layout the dummies shared the diffusion of the array, with both strips on the outer drain net and the gate on the rail. LVS then failed with 20 NMOS in the layout against 15 in the schematic, because signoff drops a dummy only when its drain, gate and source are one net.

With the gate tied to its strips as well (for example drain, gate and source all on X), LVS passed, but the extracted sense amplifier resolved 50 mV in 3.5 ns at tt against 1.7 ns for the schematic. Magic gave each such dummy a source junction as large as the whole net's Metal1 (as = 8.8 um^2 and ps = 75 um on X, on CS and on DF), so every node with a dummy carried more than 10 fF of extra junction. Taking every wiring capacitor out of that netlist still left 2.7 ns.

## Fix
The dummies now stand on their own diffusion at each end of the array, with drain, gate and source on the rail (VSS for NMOS, VDDP for PMOS). LVS drops them, and whatever junction Magic gives them lies between two nodes at the same potential. The price is that the end fingers of each array see a diffusion break and a dummy gate 0.8 to 0.9 um further out than the finger pitch. The row placer draws every `d` at the end of a finger pattern this way.

| corner | schematic | shared-diffusion dummies | dummies on the rail |
|---|---|---|---|
| tt 1.20 V 27 C | 1.66 ns | 3.48 ns | 2.00 ns |
| ss 1.08 V 0 C | 1.69 ns | 3.96 ns | 2.09 ns |
| ff 1.32 V 70 C | 1.74 ns | 3.71 ns | 2.10 ns |

The times are those of the resolve testbench in the sense amplifier's own configuration, from SAEF at 50% to OUT at VDDP/2 for 50 mV.
