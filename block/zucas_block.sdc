# Constraints of the Zucas block and of any smaller test block: the specification, section 8.1.
# Units are the Liberty's (ns, pF); the flow refuses a Liberty with other units.
# The block is combinational between its ports: a virtual clock times port to port.
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.05 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]
# Max capacitance: each output pin's Liberty max_capacitance (no design-wide value here;
# the flow fails if an output pin of a used cell has none).
