# Trim register timing at one corner

set results $::env(SAPFLAT_RESULTS)
read_liberty $::env(SAPFLAT_LIBERTY)
read_verilog $results/6_final.v
link_design sapflat_trim
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# worst path of each kind
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
puts "sta: setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "sta: hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

# first cell arc on the worst path of a kind, as instance, from pin, to pin
proc first_cell_arc {kind} {
  set path_end [lindex [find_timing_paths -path_delay $kind] 0]
  set previous {}
  foreach point [get_property $path_end points] {
    set pin [get_property $point pin]
    if {$previous ne {} && ![sta::Pin_is_top_level_port $pin] && ![sta::Pin_is_top_level_port $previous]
        && [get_full_name [get_cells -of_objects $pin]] eq [get_full_name [get_cells -of_objects $previous]]} {
      return [list $previous $pin]
    }
    set previous $pin
  }
  error "no cell arc on the worst $kind path"
}

# delay of an arc on its worst path of a kind
proc arc_delay {arc kind} {
  lassign $arc from to
  set path_end [lindex [find_timing_paths -path_delay $kind -through $from -through $to] 0]
  set arrivals {}
  foreach point [get_property $path_end points] {
    set pin [get_property $point pin]
    if {$pin eq $from || $pin eq $to} { lappend arrivals [get_property $point arrival] }
  }
  if {[llength $arrivals] != 2} { error "arc [get_full_name $from] to [get_full_name $to] not on its path" }
  return [expr {[lindex $arrivals 1] - [lindex $arrivals 0]}]
}

# compare a cell arc with the constraints' derate and without any
set late_arc [first_cell_arc max]
set early_arc [first_cell_arc min]
set late [arc_delay $late_arc max]
set early [arc_delay $early_arc min]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
puts "sta: late_arc = [get_full_name [lindex $late_arc 0]] [get_full_name [lindex $late_arc 1]]"
puts "sta: early_arc = [get_full_name [lindex $early_arc 0]] [get_full_name [lindex $early_arc 1]]"
puts "sta: late_derate = [format %.5f [expr {$late / [arc_delay $late_arc max]}]]"
puts "sta: early_derate = [format %.5f [expr {$early / [arc_delay $early_arc min]}]]"
