# Control decode timing
current_design ctrl

# The decode has no clock. Its pins are static and change only when the gain or range is set.
# A virtual clock bounds the delay from a pin to the switch gates at 20 ns, small against the
# 57 ns time constant of the 2.8 MHz wide corner, which leaves the settling to the channel.
create_clock -name virtual -period 20

# The pins come through 1 kohm with 1 ns edges. Against a few fF of pin the resistor adds
# picoseconds, and the edge alone describes the driver. A pin's late arrival is taken as the
# end of that edge.
set_input_transition 1.0 [all_inputs]
set_input_delay -max 1.0 -clock virtual [all_inputs]
set_input_delay -min 0.0 -clock virtual [all_inputs]

# The enables drive the gain array's minimum-size switch gates. narrow drives the four
# capacitor banks' range switches, about 190 um of gate (0.3 pF).
set_load 0.01 [get_ports {en[*] en_b[*]}]
set_load 0.3 [get_ports narrow]

# nothing follows the outputs but their gates
set_output_delay -max 0.0 -clock virtual [all_outputs]
set_output_delay -min 0.0 -clock virtual [all_outputs]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
