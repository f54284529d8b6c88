# ============================================================================
# constraint.sdc  timing constraints of the wake-up sequencer
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow sets this once the tree exists, so every later stage and the final
# timing see the built tree instead of an ideal clock.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set data_inputs [get_ports {wait_cycles[*]}]
set outputs     [get_ports {bias_en sample_en ready}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_max_fanout 8 [current_design]

# Each output drives the gates of up to seven thick-oxide inverters in the
# macro, about 30 fF, plus the wiring across it.
set_load 0.05 $outputs

set_input_delay  -clock clk -max 10.0 $data_inputs
set_input_delay  -clock clk -min  0.0 $data_inputs

# The clock driver gates sample_en with the low phase of clk, so every output
# must settle within the high phase that follows its rising edge.
set_output_delay -clock clk -max 25.0 $outputs
set_output_delay -clock clk -min  0.0 $outputs

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------

# enable is asynchronous to clk. It clears the synchroniser, opens the clock
# gate and masks the outputs, and the synchroniser takes it into the clock
# domain, so none of its paths is timed.
set_false_path -from [get_ports enable]

# rst_n is asynchronous. Every register but the synchroniser's first stage
# holds D equal to Q while reset releases, so its release is not timed either.
set_false_path -from [get_ports rst_n]

# wait_cycles is steady while enable is high, and the counter reads it no
# earlier than the fourth gated edge after enable rises, so two cycles bound it.
set_multicycle_path 2 -setup -from $data_inputs
set_multicycle_path 1 -hold  -from $data_inputs
