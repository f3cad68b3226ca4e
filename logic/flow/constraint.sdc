# ======================================================================
# constraint.sdc  Stage control timing inside the stage
# ======================================================================

current_design stage_control

set period   1000.0
set sampling 600.0

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------

create_clock -name clk -period $period -waveform [list 0 $sampling] [get_ports clk]
create_clock -name p1  -period $period -waveform [list 0 $sampling] [get_ports p1]
set_clock_uncertainty 0.1 [get_clocks {clk p1}]

# The phase generator makes p1 from clk a few ns later, and from no fixed
# edge in power-down. The gain register runs on p1 and the power-down
# flops on clk, and no path joins them, so the two are kept apart.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks p1]

# p1 rises in 0.23 ns (20 to 80%) at ss_cold in the register bench, driven
# as in the phase generator. Twice that is allowed here. clk comes from
# the stage's pin with 1 ns edges.
set_input_transition 0.5 [get_ports p1]
set_input_transition 1.0 [get_ports clk]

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

# A release of reset_n next to a clk edge cannot upset the power-down
# flops. Their D input equals their reset value unless pd is high, and
# then the flop that takes pd is a synchronizer stage anyway.
set_false_path -from [get_ports reset_n] -to [get_clocks clk]

# pd may change at any point of the clock and is taken by a two-flop
# synchronizer, so no clock edge times it. A false path would leave the
# first flop's input unconstrained, which the flow's report refuses, so
# the pin gets a nominal input delay and a 10 ns bound on its wire in
# place of the clock's check.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 10.0 -from [get_ports pd]

set_input_transition 1.0 [get_ports {gain[*] reset_n pd}]

# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------

# The code drivers must see a new code within 5 ns of p1 rising. An
# output delay of the period less 5 ns sets that bound, and a minimum of
# zero keeps the old code until p1 has risen.
set_output_delay -clock p1 -max [expr {$period - 5.0}] [get_ports {code[*]}]
set_output_delay -clock p1 -min 0.0 [get_ports {code[*]}]

# park_sample moves after a falling edge and must be settled at the next
# rising edge, where it gates p1. park_amplify moves after a rising edge
# and gates p2 at the next falling edge.
set_output_delay -clock clk -max 0.0 [get_ports park_sample]
set_output_delay -clock clk -min 0.0 [get_ports park_sample]
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports park_amplify]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports park_amplify]

# standby only switches bias currents, so 100 ns after a falling edge is
# allowed.
set_output_delay -clock clk -max 300.0 [get_ports standby]
set_output_delay -clock clk -min 0.0 [get_ports standby]

# hold must fall within 3 ns of the falling edge that launches its fall,
# well before p2 closes. The capture edge of that path is the next rising
# edge, 400 ns after the launch, so the output delay is 397 ns.
set_output_delay -clock clk -max [expr {$period - $sampling - 3.0}] [get_ports hold]
set_output_delay -clock clk -min 0.0 [get_ports hold]

set_load 0.02 [get_ports {code[*] park_sample park_amplify standby hold}]

# Reset clears the outputs at power-up, outside any sampling phase, so its
# clear path to the code pins is not held to the 5 ns bound. Its release
# keeps the recovery and removal checks of the register's flops.
set_false_path -from [get_ports reset_n] -to [get_ports {code[*]}]

# ----------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
