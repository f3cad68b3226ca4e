# ======================================================================
# constraint.sdc  Gain register timing inside the stage
# ======================================================================

current_design gain_register

set period   1000.0
set sampling 600.0

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

create_clock -name p1 -period $period -waveform [list 0 $sampling] [get_ports p1]
set_clock_uncertainty 0.1 [get_clocks p1]

# p1 rises in 0.23 ns (20 to 80%) at ss_cold in the register bench, driven
# as in the phase generator. Twice that is allowed here.
set_input_transition 0.5 [get_ports p1]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# The gain bits move only in the amplify phase, and are settled 200 ns
# before p1 rises.
set_input_delay -clock p1 -min $sampling [get_ports {gain[*]}]
set_input_delay -clock p1 -max [expr {$period - 200.0}] [get_ports {gain[*]}]

# reset_n is released between 100 ns after p1 rises and 200 ns before the
# next rise, which the stage's reset source must keep.
set_input_delay -clock p1 -min 100.0 [get_ports reset_n]
set_input_delay -clock p1 -max [expr {$period - 200.0}] [get_ports reset_n]

set_input_transition 1.0 [get_ports {gain[*] reset_n}]

# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------

# The code drivers must see a new code within 5 ns of p1 rising. An
# output delay of the period less 5 ns sets that bound, and a minimum of
# zero keeps the old code until p1 has risen.
set_output_delay -clock p1 -max [expr {$period - 5.0}] [get_ports {code[*]}]
set_output_delay -clock p1 -min 0.0 [get_ports {code[*]}]
set_load 0.02 [get_ports {code[*]}]

# Reset clears the code at power-up, outside any sampling phase, so its
# clear path to the code pins is not held to the 5 ns bound. Its release
# keeps the recovery and removal checks of the flops.
set_false_path -from [get_ports reset_n] -to [get_ports {code[*]}]

# ----------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
