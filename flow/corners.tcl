set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

proc section { title } {
  upvar 1 report report
  set file [open $report a]
  puts $file "\n=========================================================================="
  puts $file $title
  puts $file "--------------------------------------------------------------------------"
  close $file
}

# WORST PATHS AT EACH CORNER
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    section "$corner $delay"
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -digits 4 >> $report
  }
}

# DERATE
# The worst register-to-register path of each corner and delay is reported
# again with the derate removed, so the derate can be read back from the two
# arrival times. Nothing is timed after this.
set probes {}
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner \
      -from [all_registers -clock_pins] -to [all_registers -data_pins]] 0]
    if { $path == "" } {
      error "no register-to-register $delay path at $corner"
    }
    lappend probes [list $corner $delay [get_property $path startpoint] \
      [get_property $path endpoint]]
  }
}
foreach stage {derated plain} {
  if { $stage == "plain" } {
    unset_timing_derate
  }
  foreach probe $probes {
    lassign $probe corner delay start end
    section "$stage $corner $delay"
    report_checks -path_delay $delay -scenes $corner -from $start -to $end \
      -format full -digits 6 >> $report
  }
}
