# Timing of the routed SA control

set results $::env(FLOW_RESULTS)
set out $::env(TIMING_OUT)
set mode $::env(TIMING_MODE)
set corners {ss_hot ss_cold ff_cold}
set outputs {REQ B2 B1 B0 B2N B1N B0N UP1 UP2 UP3 DN1 DN2 DN3 D2 D1 D0 DONE}

# Load the routed block at every corner
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $::env([string toupper $corner]_LIB_FILES)
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# OpenSTA gives times in seconds
proc ns {seconds} {
  return [expr {$seconds * 1e9}]
}

# Write the least slack of one check at one corner
proc worst_slack {table corner delay kind} {
  set ends [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack \
              -group_path_count 1000 -endpoint_path_count 1]
  if {[llength $ends] == 0} {
    error "no $kind path at $corner"
  }
  set worst [lindex $ends 0]
  foreach end $ends {
    if {[$end slack] < [$worst slack]} {
      set worst $end
    }
  }
  set start [get_full_name [[[$worst path] start_path] pin]]
  set finish [get_full_name [$worst pin]]
  puts $table [format "%s,%s,%s,%s,%.4f" $kind $corner $start $finish [ns [$worst slack]]]
  puts [format "%s slack at %s: %.3f ns, %s to %s" $kind $corner [ns [$worst slack]] $start $finish]
}

# Every arrival at an output from one start, modulo the 1 us between READY's edges
proc arrivals {from end corner delay} {
  set found {}
  foreach path_end [find_timing_paths -from $from -to [get_ports $end] -path_delay $delay \
                      -corner $corner -group_path_count 100 -endpoint_path_count 100] {
    lappend found [expr {fmod([ns [[$path_end path] arrival]], 1000.0)}]
  }
  if {[llength $found] == 0} {
    error "no path from [get_full_name $from] to $end at $corner"
  }
  return $found
}

# Read the constraints with the ports' drive, loads and derate
read_sdc $::env(TIMING_SDC)

# Check the block against the READY cycle
if {$mode eq "checks"} {
  set table [open $out/slack.csv w]
  puts $table "kind,corner,start,end,value_ns"
  set_propagated_clock [all_clocks]
  foreach corner $corners {
    worst_slack $table $corner max setup
    worst_slack $table $corner min hold
    report_checks -path_delay min_max -corner $corner -group_path_count 5 \
      -format full_clock_expanded -fields {slew cap input_pins} > $out/checks.$corner.txt
  }
  close $table
}

# Retime on a 2 us READY so that each arrival shows its own edge
# The ports keep their drive and loads, the exceptions are dropped and every
# port delay becomes zero. The clear arcs of the registers are timed here,
# which the checks leave out.
if {$mode eq "delays"} {
  set table [open $out/delays.csv w]
  puts $table "kind,corner,start,end,value_ns"
  unset_input_delay -clock ready -clock_fall [get_ports {PHI1 RSTN}]
  unset_input_delay -clock ready [get_ports DEC]
  unset_output_delay -clock ready [get_ports $outputs]
  unset_output_delay -clock ready -clock_fall [get_ports REQ]
  unset_path_exceptions -hold -from [get_ports {PHI1 RSTN}]
  unset_path_exceptions -from [all_registers -rise_clock ready] -to [get_ports REQ]
  create_clock -name ready -period 2000 -waveform {0 1000} [get_ports READY]
  create_clock -name inputs -period 2000
  set_propagated_clock [get_clocks ready]
  set_input_delay 0 -clock inputs [get_ports {PHI1 RSTN}]
  set_input_delay 0 -clock ready [get_ports DEC]
  set_output_delay 0 -clock inputs [get_ports $outputs]
  set sta_preset_clear_arcs_enabled 1

  foreach corner $corners {
    foreach {start from} [list READY [get_clocks ready] PHI1 [get_ports PHI1]] {
      foreach end $outputs {
        set fastest [tcl::mathfunc::min {*}[arrivals $from $end $corner min]]
        set slowest [tcl::mathfunc::max {*}[arrivals $from $end $corner max]]
        puts $table [format "fastest,%s,%s,%s,%.4f" $corner $start $end $fastest]
        puts $table [format "slowest,%s,%s,%s,%.4f" $corner $start $end $slowest]
      }
    }

    # Take the DEC window around READY falling from checks of a DEC launched at READY rising
    # READY falls 1000 ns after the launch, so the window is 1000 ns less the slack.
    foreach {kind delay} {dec_setup max dec_hold min} {
      set ends [find_timing_paths -from [get_ports DEC] -path_delay $delay -corner $corner \
                  -group_path_count 100 -endpoint_path_count 1]
      if {[llength $ends] == 0} {
        error "no DEC check at $corner"
      }
      set window [tcl::mathfunc::max {*}[lmap path_end $ends {expr {1000.0 - [ns [$path_end slack]]}}]]
      puts $table [format "%s,%s,DEC,READY,%.4f" $kind $corner $window]
    }
  }
  close $table
}
