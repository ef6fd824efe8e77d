# Precharge settling at ss

With 1 um precharge devices and a 0.5 um equalizer, a bitline that a read had pulled to 0 V was still 14 mV from VPRE at the end of its 5 ns precharge cycle at ss 1.08 V 0 C, and the selected data line 20 mV. The budget is 10 mV.

The precharge devices see only VPRE as gate drive (their sources sit at VPRE and PRE_B is at 0 V), about 0.3 V of overdrive at ss and 0 C, and the selected column also restores its data lines through the mux. The devices were doubled to 2 um (two fingers) and the equalizer to 1 um. In the column testbench the worst node is then 4.3 mV from VPRE at ss and 1.2 mV at sf.

The larger gates add to the PRE_B line, about 5 um of gate per column, which the read energy budget has to carry.

## Sized back down for read energy

Once the sense amplifier's window was recentred, VPRE rose by about 90 mV at ss (to 0.81 V), and the precharge devices gained that much gate drive. At the same time the read energy stood at 2.09 pJ against the 2 pJ limit, and the PRE_B line, with 5 um of gate per column, was one of its larger items. With the new VPRE the column testbench at ss left the worst node 0.45 mV from VPRE with 2 um devices, 0.67 mV with 1.2 um and 0.98 mV with 1 um. At 1 um the whole macro still drew 2.003 pJ a read. The devices are now 0.8 um and the equalizer 0.4 um, 2.5 mV from VPRE at ss and 3.9 mV at fs (the lowest VPRE, 0.77 V), which leaves PRE_B with 2 um of gate per column instead of 5.

