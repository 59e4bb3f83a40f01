# Calibration logic at 64 MHz

current_design paisa_cal

create_clock -name CLK -period 15.625 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# port edges and loads
set_input_transition 0.1 [get_ports CLK]
set_input_transition -max 0.59 [get_ports BS]
set_input_transition -min 0.046 [get_ports BS]
set_input_transition 0.2 [get_ports {MEAS RST_N}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# BS comes from the sampler's sky130_fd_sc_hd__dfxbp_1 (pin Q) on the same clock, which we take
# to switch at the mean register clock. Its delays are that cell's CLK to Q arc. The max is the
# rise at ss_100C_1v60 with 79 ps on CLK and 38.9 fF on Q, the first table point above the bench's
# 20 fF plus this pin and the wire. The min is the fall at ff_n40C_1v95 with 23 ps on CLK and
# 10.3 fF, below that load. The input transitions above are the same arcs' output slews.
set_input_delay {*}$outside -max 1.04 [get_ports BS]
set_input_delay {*}$outside -min 0.21 [get_ports BS]

# Every output drives a kit buffer at the analog level. We keep 2 ns of the cycle for that
# buffer and the switch driver behind it, and 20 fF for its input and the wire.
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# MEAS and RST_N switch at any time. RST_N clears the two-flop synchroniser directly and is
# released through it, and MEAS is a slow test level. Each keeps a 5 ns bound from the pin and
# no hold check. Their input delay only puts them on the clock for check_setup. It has no
# reference pin, because -ignore_clock_latency would still count that pin's latency.
set_input_delay 0.0 -clock CLK [get_ports {MEAS RST_N}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {MEAS RST_N}]
set_false_path -hold -from [get_ports {MEAS RST_N}]
