# =============================================================================
# constraint.sdc : timing constraints of ltia_trim
# =============================================================================

set clk_period 20.0

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

# 50 ohm source with 100 ps edges (pulling resistance in kOhm)
set_drive 0.05 [all_inputs]
set_input_transition 0.1 [all_inputs]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# rst_n, trim_start and trim_load change at any time and reach two-stage
# synchronisers or, for rst_n, a release with no search armed. trim_in is
# held while trim_load passes its synchroniser. Only a late arrival of half a
# period is given, to keep their wires short, and no early one, because a hold
# check on an input with no phase to clk means nothing.
set async_inputs [get_ports {rst_n trim_start trim_load trim_in[*]}]
set_input_delay -max [expr {$clk_period / 2}] -clock clk $async_inputs

# The comparator is strobed by comp_clk on the falling clk edge and decides
# within 8 ns (row comparator_decision). 1 ns more covers the gate and buffers
# from clk to comp_clk. Its latch holds comp_out from one strobe to the next.
set_input_delay -max 9.0 -clock clk -clock_fall [get_ports comp_out]
set_input_delay -min 0.0 -clock clk -clock_fall [get_ports comp_out]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

# The code and the enable must settle at the macro pins within 2 ns of the
# rising edge, a fifth of the half period that the front end settles in.
set data_outputs [get_ports {trim_code[*] trim_done comp_en}]
set_load 0.02 [all_outputs]
set_output_delay -max [expr {$clk_period - 2.0}] -clock clk $data_outputs
set_output_delay -min 0.0 -clock clk $data_outputs

# comp_clk is clk gated by a register, so it gets path delays in place of an
# output delay, which OpenSTA would subtract from them. The strobe follows the
# falling clk edge within 1 ns, and the gate opens within 2 ns of the rising
# edge, long before clk falls.
set_max_delay 1.0 -from [get_ports clk] -to [get_ports comp_clk]
set_max_delay 2.0 -from [all_registers] -to [get_ports comp_clk]
set_min_delay 0.0 -to [get_ports comp_clk]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
