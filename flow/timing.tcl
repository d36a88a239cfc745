# ============================================================================
# timing.tcl  --  slack and DRC of the routed ilot_cfg
# ============================================================================
foreach name {CFG_ODB CFG_SPEF CFG_SDC CFG_REPORTS SLOW_LIB_FILES FAST_LIB_FILES} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

# design at both corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db   $::env(CFG_ODB)
read_spef $::env(CFG_SPEF)
read_sdc  $::env(CFG_SDC)
set_propagated_clock [all_clocks]

# The derate is set here again so that the figure never depends on the SDC.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# slack
foreach corner {slow fast} {
  puts "cfg_timing setup $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "cfg_timing hold $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# constraints
set warnings_file $::env(CFG_REPORTS)/check_setup.rpt
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay \
  -multiple_clock -loops -generated_clocks > $warnings_file
set stream [open $warnings_file]
set warnings [regexp -all -line {^Warning} [read $stream]]
close $stream
puts "cfg_timing constraint_warnings $warnings"

# routing
drt::check_drc -output_file $::env(CFG_REPORTS)/drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "check_drc left no marker category"
}
puts "cfg_timing drc_markers [$category getMarkerCount]"
puts "cfg_timing done"
