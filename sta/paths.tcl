# Time the committed short paths with one delay calculator; arrival and slew at every cell pin, and
# the state of every cell arc.
# SNAPCCS_LIB=build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib SNAPCCS_CASES=tests/cases/paths \
#   SNAPCCS_CALC=ccs_ceff sta -no_init -no_splash -exit sta/paths.tcl
# snapccs/paths/opensta.py reads the output and fails on any line it does not know.

foreach var {SNAPCCS_LIB SNAPCCS_CASES SNAPCCS_CALC} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    puts "Error: $var is not set"
    exit 1
  }
}
set cases $::env(SNAPCCS_CASES)
set calculator $::env(SNAPCCS_CALC)

read_liberty $::env(SNAPCCS_LIB)
read_verilog $cases/paths.v
link_design paths
read_spef $cases/paths.spef
read_sdc $cases/paths.sdc
set_delay_calculator $calculator
puts "calculator $calculator"

# Time the design before any get_property: OpenSTA 3.1 crashes on a pin's arrival before the
# first timing update.
report_checks -format end > /dev/null

set names {}
foreach p [get_pins */*] {
  lappend names [get_full_name $p]
}
foreach name [lsort $names] {
  set p [get_pins $name]
  puts "pin $name [get_property $p arrival_max_rise] [get_property $p arrival_max_fall]\
 [get_property $p slew_max_rise] [get_property $p slew_max_fall]"
}

# Every cell arc, enabled or disabled with its reasons, and its when. A side arc must be disabled by
# set_disable_timing, and by its constant where set_case_analysis holds it. The path's own arc must stay
# enabled, once per timing group. get_timing_edges returns its edges as one list element.
set instances {}
foreach c [get_cells *] {
  lappend instances [get_full_name $c]
}
foreach inst [lsort $instances] {
  foreach edge [join [get_timing_edges -of_objects [get_cells $inst]]] {
    set reasons {}
    foreach reason {constant constraint loop cond_default bidirect_inst_path preset_clear} {
      if {[$edge is_disabled_$reason]} {
        lappend reasons $reason
      }
    }
    set state [expr {$reasons eq {} ? "enabled" : "disabled [join $reasons ,]"}]
    set when [expr {[$edge cond] eq "" ? "" : " when [$edge cond]"}]
    puts "arc [get_full_name [[$edge from] pin]] [get_full_name [[$edge to] pin]] [$edge sense] $state$when"
  }
}
puts "done $calculator"
exit 0
