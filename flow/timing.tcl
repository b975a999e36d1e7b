# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PHASE LATCH GATING CHECK
# The enables leave the phase latches while CLK is low and meet CLK in an AND
# gate on their way to the outputs. OpenSTA infers clock-gating checks only on
# gates whose clock reaches registers, and these reach output ports, so each
# gate gets data checks in place of them: the enable must settle before the
# gate's clock rises and must not change before that clock has fallen.
# Data checks are zero-cycle by default, so the multicycles pair the latch's
# opening edge with the next rising edge and with the same falling edge.
set gating_margin 0.1

proc phase_gates {} {
  set gates {}
  foreach latch [all_registers -level_sensitive] {
    set pin [get_pins -of_objects $latch -filter "direction == output"]
    while {1} {
      set loads [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"]
      if {[llength $loads] != 1} {
        error "phase latch [get_full_name $latch] drives [llength $loads] loads"
      }
      set cell [get_cells -of_objects $loads]
      set inputs [get_pins -of_objects $cell -filter "direction == input"]
      if {[llength $inputs] > 1} {
        break
      }
      set pin [get_pins -of_objects $cell -filter "direction == output"]
    }
    if {![string match "sg13g2_and*" [get_property $cell ref_name]]} {
      error "phase latch [get_full_name $latch] meets the clock in [get_property $cell ref_name], not an AND gate"
    }
    set reference {}
    foreach input $inputs {
      if {$input == $loads} {
        continue
      }
      foreach start [get_fanin -to $input -flat -startpoints_only] {
        if {[get_full_name $start] eq "clk"} {
          lappend reference $input
        }
      }
    }
    if {[llength $reference] != 1} {
      error "no single clock input on [get_full_name $cell]"
    }
    lappend gates [list $loads [lindex $reference 0]]
  }
  if {[llength $gates] != 3} {
    error "found [llength $gates] phase latches, expected 3"
  }
  return $gates
}

foreach gate [phase_gates] {
  lassign $gate enable clock
  set_data_check -rise_from $clock -to $enable -setup $gating_margin
  set_data_check -fall_from $clock -to $enable -hold $gating_margin
  suppress_message STA 1551
  set_multicycle_path 1 -setup -to $enable
  set_multicycle_path -1 -hold -to $enable
  unsuppress_message STA 1551
}
