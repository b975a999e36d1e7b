# Sign-off timing and leakage of the routed sequencer, from the flow's results.
# SEQ_RESULTS holds 6_final.odb, .sdc and .spef, SEQ_REPORTS takes the reports.

set results $::env(SEQ_RESULTS)
set reports $::env(SEQ_REPORTS)
set kit_lib $::env(KIT_LIB)

# LIBERTY
define_corners slow fast typ
read_liberty -corner slow $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $kit_lib/sg13g2_stdcell_typ_1p20V_25C.lib

# DESIGN
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
source $::env(SEQ_TIMING)

# SLACK
foreach corner {slow fast} {
  foreach delay {max min} {
    set file $reports/timing_${corner}_${delay}.rpt
    set stream [open $file w]
    puts $stream "corner $corner $delay"
    close $stream
    report_checks -path_delay $delay -corner $corner -format end \
      -group_path_count 10000 -endpoint_path_count 1 >> $file
  }
}

# DERATE
# The same register path is timed with and without the derate. Its arrival
# counts from a rising edge at 0 ns, so every delay in it is derated.
proc path_arrival {path} {
  set points [get_property $path points]
  return [get_property [lindex $points end] arrival]
}

set stream [open $reports/derate.rpt w]
foreach {side corner delay} {late slow max early fast min} {
  set path [lindex [find_timing_paths -from [all_registers -edge_triggered] \
    -path_delay $delay -corner $corner] 0]
  set start [get_property $path startpoint]
  set end [get_property $path endpoint]
  set derated [path_arrival $path]
  set_timing_derate -early 1.0
  set_timing_derate -late 1.0
  set plain [path_arrival [lindex [find_timing_paths -from $start -to $end \
    -path_delay $delay -corner $corner] 0]]
  source $::env(SEQ_TIMING)
  puts $stream "$side $corner [get_full_name $end] $derated $plain"
}
close $stream

# OUTPUT EDGES FOR THE ADDRESS RACE
# WLEN and WDEN from CLK through the gates, A_Q and D_Q from their flops, each
# at its earliest and latest, in ns from the rising edge at 0.
set stream [open $reports/race.rpt w]
foreach corner {slow fast} {
  set ports {wlen wden}
  foreach port [get_ports {a_q[*] d_q[*]}] {
    lappend ports [get_full_name $port]
  }
  foreach port $ports {
    if {$port eq "wlen" || $port eq "wden"} {
      set from [list -from [get_ports clk]]
    } else {
      set from {}
    }
    foreach delay {min max} {
      foreach edge {rise fall} {
        set paths [find_timing_paths -unconstrained {*}$from -${edge}_to [get_ports $port] \
          -path_delay $delay -corner $corner]
        if {[llength $paths] == 0} {
          error "no $edge path to $port at $corner"
        }
        puts $stream "$corner $port $delay $edge [path_arrival [lindex $paths 0]]"
      }
    }
  }
}
close $stream

# LEAKAGE IN RESET
# No clock and every input low, which holds RST_N low.
delete_clock [get_clocks clk]
set_power_activity -input -density 0 -duty 0
foreach {corner name} {slow slow_1p08V_125C typ typ_1p20V_25C fast fast_1p32V_m40C} {
  report_power -corner $corner -digits 5 > $reports/leakage_$name.rpt
}
