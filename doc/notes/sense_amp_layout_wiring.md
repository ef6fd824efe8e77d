# Wiring load of the first drawn sense amplifier

## Cause
The first layout gave every net its own Metal2 track in every channel that it reached and joined the channels with Metal3 trunks on the left of the cell. Each track then ran from its pins to the trunk area, across most of the cell. The cell took 1,180 um^2, and Magic extracted 27 fF of wiring on X and 25 fF on SAEB, which only the 0.15 um NMOS pull down. The extracted amplifier resolved 50 mV in 4.7 ns at tt, and at ss and ff OUT had not crossed VDDP/2 after 5 ns.

## Fix
Each trunk now stands near the middle of its net's pins, and segments of different nets share a track where they do not overlap. The PMOS row is flipped, with its gates contacted above, so that its drains face the pair's drains across one channel and X and Y need no trunk through a row. The cell is now 465 um^2, and X carries 5.5 fF of wiring and SAEB 6.2 fF.

Together with the dummy fix (note on dummy fingers) the extracted amplifier resolves 50 mV in 2.0 to 2.1 ns at the three corners, against 1.7 ns for the schematic. The rest of the difference is the wiring on CS, DF, X and Y, 5 to 7 fF each.

The column mux was drawn with the same routing. There the DL transmission gates stand left of the DLB gates, so that the two data lines neither run side by side nor cross the whole cell. DL and DLB carry 10.7 fF and 10.4 fF of wiring inside the mux, against 16.6 fF and 16.4 fF in a first version whose gates alternated.
