# Sequencer constraints

current_design sequencer

# Frame clock, 200 kHz
# The waveform is given in full because release_sync[1] takes the falling edge, so the
# release of the other flip-flops is timed over half a period.
create_clock -name clk -period 5000 -waveform {0 2500} [get_ports clk]

# Inputs and outputs, a fifth of the period each
set_input_delay 1000 -clock clk [get_ports {rst_n gain10 range1p}]
set_output_delay 1000 -clock clk [all_outputs]

# Bench edges of 2 ns through 1 kohm, and the analog switch drivers as loads
set_input_transition 1.2 [all_inputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
