read_db $::env(KEIROW_ODB)
read_liberty $::env(KEIROW_LIB)
read_spef $::env(KEIROW_SPEF)

# CONSTRAINTS
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set ::clock_tree_built 1
read_sdc $::env(KEIROW_SDC)

# A load set after the SPEF is timed wrongly until the SPEF is read again
read_spef $::env(KEIROW_SPEF)

# CHECKS
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if { [string trim $problems] ne "" } {
  puts $problems
  error "check_setup is not clean"
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# AREA
set block [ord::get_db_block]
set cell_area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] ne "CORE" } { continue }
  set cell_area [expr { $cell_area + [$master getWidth] * [$master getHeight] }]
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts [format "cell area %.1f" [expr { double($cell_area) / $micron / $micron }]]
puts [format "core area %.1f" [expr { double([$core dx]) * [$core dy] / $micron / $micron }]]
