current_design sequencer

# clocks
set clk_period 5.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# The gated clocks get no generated clock. OpenSTA propagates CLK through the plain gates and
# keeps the gating checks that it infers on their enables, which a generated clock would drop.
#   reset_gate: falling CLK into the synchroniser, with no gating check inferred (the enable
#     comes from the synchroniser that it clocks; the RTL explains the short last pulse)
#   capture_gate: the request latches, open while CLK is low, with a gating check on READY
#   data_gate: the data latches, behind capture_gate, with a gating check on WE

# RESOLVED gates the resolve latch, so it is a clock of its own. It comes from the replica
# amplifier and is asynchronous to CLK, and its period only sets the latch's pulse-width check.
create_clock -name resolved -period $clk_period [get_ports RESOLVED]

# ports
set requests [get_ports {A[*] WE D[*] LP CE}]
set array_lines [get_ports {RA[*] CA[*] DW[*] PRE_B WL_EN WDE SAEF SAEL LAT_EN}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# loads in pF, wire estimates of spice/pomra.sp plus the gates on each line
set_load 0.060 [get_ports {PRE_B WDE}]
set_load 0.050 [get_ports SAEF]
set_load 0.040 [get_ports SAEL]
set_load 0.020 [get_ports LAT_EN]
set_load 0.010 [get_ports {RA[*] CA[*] DW[*] WL_EN READY}]

set_input_delay -max 2.0 -clock CLK $requests
set_input_delay -min 0.0 -clock CLK $requests
set_output_delay -max 1.0 -clock CLK [get_ports READY]
set_output_delay -min 0.0 -clock CLK [get_ports READY]

# The array has no register on these lines, so each must settle by the next rising edge, which
# is what an output delay of zero asks.
set_output_delay -max 0.0 -clock CLK $array_lines
set_output_delay -min 0.0 -clock CLK $array_lines

# write and LP meet the wordline chain only at gates that started holds off. While the request
# latches are open, READY is high, so the access flop is low and started has fallen (one delay
# cell after the flop, long before CLK falls), and no output of the chain can switch. These
# paths are false. What is true of them is checked elsewhere: the latches' setup at D, and write
# into the access flop, which makes it settle before the accepting edge.
set_false_path -through [get_pins {write_latch/Q lowpower_latch/Q}] \
    -to [get_ports {PRE_B WL_EN WDE SAEF SAEL LAT_EN}]

# RST_N is asynchronous. The synchroniser takes its release, and until it has, READY holds
# the request latches closed and the access flop at zero, so there is no removal check to
# meet. Its paths are bounded to one period instead.
set_input_delay 0.0 -clock CLK [get_ports RST_N]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Paths out of the resolve latch are bounded to one period with no hold check, because the
# access flop may take RESOLVED at either of two edges and the read ends within the cycle.
# Paths into it need only the same bound, since the replica cannot resolve before the sense
# enable that reading starts.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks resolved]
set_max_delay $clk_period -ignore_clock_latency -to [get_clocks resolved]
set_false_path -hold -from [get_clocks resolved]
set_false_path -hold -to [get_clocks resolved]

# on-chip variation, cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
