# SA control timing on READY

current_design sa_ctrl

# Fastest comparator cycle, conversion bench at ff_cold (ns)
set ready_period 5.50
set ready_high 1.68
set comparator_evaluate 0.41
set comparator_reset 0.43
set release_gap 3.80
set sa_delay_rise 2.20

# Clock both register banks on READY
create_clock -name ready -period $ready_period -waveform [list 0 $ready_high] [get_ports READY]

# Take DEC from the comparator latch
# The latch moves within 20 ps of READY rising and holds until the next
# decision, so a DEC launched at READY rising is stored at READY falling.
set_input_delay -clock ready -max 0.02 [get_ports DEC]
set_input_delay -clock ready -min -0.02 [get_ports DEC]

# Release the clears before the first READY
# Referred to READY falling, the release lands release_gap ahead of the next
# READY rising, which also times the falling-edge bank one high time later.
# Removal is not checked, because the last READY edge before a release is a
# tracking phase earlier.
set_input_delay -clock ready -clock_fall \
  [expr {$ready_period - $ready_high - $release_gap}] [get_ports {PHI1 RSTN}]
set_false_path -hold -from [get_ports {PHI1 RSTN}]

# Drop REQ in time for the comparator reset
set_output_delay -clock ready -clock_fall $comparator_reset [get_ports REQ]

# Let the count of decisions drop REQ within the stretched high time
# REQ falls through the registers clocked on READY rising, and READY falls only
# after REQ has fallen, through sa_delay and the comparator reset. The path
# therefore stretches READY's high time at the slow corners rather than racing
# it, and its limit is the comparator reset plus sa_delay's rising delay less
# 0.2 ns. The output delay is added back, because set_max_delay counts it.
set_max_delay [expr {$comparator_reset + $sa_delay_rise - 0.2 + $comparator_reset}] \
  -from [all_registers -rise_clock ready] -to [get_ports REQ]

# Settle the DAC and code lines before the next decision
set_output_delay -clock ready $comparator_evaluate \
  [get_ports {B2 B1 B0 B2N B1N B0N UP1 UP2 UP3 DN1 DN2 DN3 D2 D1 D0 DONE}]

# Drive and load the ports as in the stage
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {RSTN PHI1 READY DEC}]
set_load 0.017 [get_ports {B2 B2N}]
set_load 0.009 [get_ports {B1 B0 B1N B0N}]
set_load 0.005 [get_ports {UP1 UP2 UP3 DN1 DN2 DN3}]
set_load 0.010 [get_ports {REQ D2 D1 D0 DONE}]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
