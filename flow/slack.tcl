# Worst slack of the final block at one corner: openroad -exit flow/slack.tcl
# One Liberty corner a session, because a generated clock's latency mixes corners otherwise.
foreach lib $::env(TDC_CORNER_LIBS) {
  read_liberty $lib
}
read_db $::env(TDC_RESULTS)/6_final.odb
read_sdc $::env(TDC_RESULTS)/6_final.sdc
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
read_spef $::env(TDC_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -format end
report_checks -path_delay min -group_path_count 100 -endpoint_path_count 1 -format end
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators
check_setup -verbose

# worst slack
# A code latch that is open when OUTP settles borrows time and shows zero slack. Its real
# margin is the borrow it has left before the latch closes, so we count that instead.
proc latch_margin {pin} {
  set scratch $::env(TDC_SCRATCH)
  report_checks -to [get_pins $pin] -path_delay max -digits 4 > $scratch
  set stream [open $scratch]
  set text [read $stream]
  close $stream
  if {![regexp {max time borrow\s+(-?[0-9.]+)} $text -> most]
      || ![regexp {actual time borrow\s+(-?[0-9.]+)} $text -> used]} {
    error "no borrow figures for $pin"
  }
  return [expr {$most - $used}]
}

proc worst_slack {kind} {
  set slacks {}
  set latches {}
  foreach end [find_timing_paths -path_delay $kind -group_path_count 1000 -endpoint_path_count 1] {
    if {$kind eq "max" && [$end is_latch_check] && [$end slack] == 0} {
      lappend latches [get_full_name [$end pin]]
    } else {
      lappend slacks [$end slack]
    }
  }

  # Reports run only after the loop, because a new search frees the path ends.
  foreach pin $latches {
    set margin [latch_margin $pin]
    puts "latch $pin borrow left [format %.4f $margin]"
    lappend slacks [sta::time_ui_sta $margin]
  }
  if {[llength $slacks] == 0} {
    error "no timed $kind path"
  }
  return [sta::format_time [tcl::mathfunc::min {*}$slacks] 4]
}

puts "corner_setup_slack_ns = [worst_slack max]"
puts "corner_hold_slack_ns = [worst_slack min]"
