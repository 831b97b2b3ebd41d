# Read one Liberty file with OpenSTA and report every cell in it.
# Usage: SNAPCCS_LIB=build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib \
#          sta -no_init -no_splash -exit sta/read_lib.tcl
# The caller fails the read on any line that holds "Warning" or "Error".

if {![info exists ::env(SNAPCCS_LIB)] || $::env(SNAPCCS_LIB) eq ""} {
  puts "Error: SNAPCCS_LIB names no Liberty file"
  exit 1
}
set lib_file $::env(SNAPCCS_LIB)
if {![file readable $lib_file]} {
  puts "Error: cannot read $lib_file"
  exit 1
}

if {[catch {read_liberty $lib_file} msg]} {
  puts "Error: read_liberty $lib_file: $msg"
  exit 1
}

set libs [get_libs *]
if {[llength $libs] != 1} {
  puts "Error: expected one library in $lib_file, found [llength $libs]"
  exit 1
}
set lib_name [get_name [lindex $libs 0]]
puts "library $lib_name"

set cells [get_lib_cells $lib_name/*]
if {[llength $cells] == 0} {
  puts "Error: library $lib_name has no cell"
  exit 1
}
foreach cell $cells {
  set cell_name [get_name $cell]
  puts "cell $cell_name"
  report_lib_cell $lib_name/$cell_name
}
exit 0
