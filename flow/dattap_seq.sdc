current_design dattap_seq

# 32.768 kHz
create_clock -name clk -period 30517.578 [get_ports clk]

# A refresh edge clocks the capture flag, whose output is synchronised into clk
# and whose clear comes from clk at any time, so the two clocks are unrelated.
# The high time is the shortest refresh pulse to be caught (100 ns).
create_clock -name refresh -period 1000 -waveform {0 100} [get_ports refresh]
set_clock_groups -asynchronous -group clk -group refresh

# The inputs are asynchronous and go through synchronisers, so these delays
# only bound the paths into the first stage.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 6000 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 6000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
