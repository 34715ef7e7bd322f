# one corner for each session
read_liberty $::env(GON_MOD_LIB)
read_db $::env(GON_MOD_ODB)
read_spef $::env(GON_MOD_SPEF)

set ::clock_tree_built 1
read_sdc $::env(GON_MOD_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1

# the load in the sdc reaches the reduced nets only once the parasitics are read again
read_spef $::env(GON_MOD_SPEF)

set corner $::env(GON_MOD_CORNER)
set folder $::env(GON_MOD_REPORTS)
check_setup -verbose > $folder/check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $folder/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 > $folder/hold_$corner.rpt

# worst path over every group
foreach {check side} {setup max hold min} {
  set slack [worst_slack -$side]
  set found ""
  foreach path [find_timing_paths -path_delay $side -group_path_count 1] {
    set this [get_property $path slack]
    if {$found eq "" || $this < [lindex $found 0]} {
      set found [list $this [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]]
    }
  }
  if {$found eq ""} { error "no constrained $check path at the $corner corner" }
  puts [format "%s %s %.4f %s %s" $corner $check $slack {*}[lrange $found 1 2]]
}

# size
set block [ord::get_db_block]
set cells 0
set fill 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE_SPACER"} { incr fill } else { incr cells }
}
set die [$block getDieArea]
set units [$block getDbUnitsPerMicron]
set width [expr {double([$die dx]) / $units}]
set height [expr {double([$die dy]) / $units}]
puts [format "info: %d cells and %d fill cells" $cells $fill]
puts [format "info: die %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
