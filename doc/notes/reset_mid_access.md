# Reset in the middle of an access

The first run of the logic bench (Icarus, synthesised netlist, typical Liberty delays) counted 18 failures, all with RST_N falling during an access. The write and LP request latches were reset straight from RST_N, within about 0.1 ns, while the access flop cleared first and the delay chain one delay cell after it, about 0.44 ns later. In that gap a write decoded as a read, so LAT_EN and SAEF pulsed for about 0.4 ns with RST_N low, and a low-power read switched from SAEL to SAEF before its chain had cleared. The data latches opened and Q changed although no read was running. The array was safe, since sleep_ctrl clamps every wordline while RST_N is low.

The two latches now take their reset from an OR of RST_N, the chain's start tap and the sense enable (mode_reset in the sequencer), so WE and LP hold until the access has wound down and are cleared after it. An OR of RST_N and the start tap alone still left one case: in a low-power read, LP cleared about 0.1 ns before the sense enable fell and SAEF pulsed. With the sense enable in the OR the bench counts no failure. At power-up the access flop is reset, so the start tap and the sense enable are low and the latches are reset as before.
