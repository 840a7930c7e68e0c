# OpenSTA reads a SPEF as it is, so the corner's wire capacitance is scaled in a copy: every
# net's total and every ground and coupling capacitor, resistance left alone
proc scaled_spef {source target scale} {
  set input [open $source]
  set output [open $target w]
  set section ""
  while {[gets $input line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    if {[string match {\*D_NET} [lindex $words 0]]} {
      set line "[lindex $words 0] [lindex $words 1] [expr {[lindex $words 2] * $scale}]"
    } elseif {[string match {\*[A-Z]*} [lindex $words 0]]} {
      set section [lindex $words 0]
    } elseif {$section eq "*CAP" && [llength $words] in {3 4}} {
      set line "[join [lrange $words 0 end-1]] [expr {[lindex $words end] * $scale}]"
    }
    puts $output $line
  }
  close $input
  close $output
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
set spef $::env(WORK)/sta_$::env(CORNER).spef
scaled_spef $::env(SPEF) $spef $::env(CAP_SCALE)
puts "corner $::env(CORNER), wire capacitance times $::env(CAP_SCALE)"

# the SDC's port budgets count from the routed tree, whose arrival needs the parasitics, and a
# load that the SDC sets is annotated only once the SPEF is read after it
read_spef $spef
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $spef
report_parasitic_annotation
puts "mean clock arrival [format %.4f [mean_clock_arrival clk]]"

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4

# clock to awake, the latest arrival of the four against its bound
report_checks -path_delay max -from [all_registers -clock_pins] -to [get_ports {awake[*]}] -digits 4
set latest ""
foreach end [find_timing_paths -path_delay max -from [all_registers -clock_pins] -to [get_ports {awake[*]}] \
               -group_path_count 4 -endpoint_path_count 1] {
  set arrival [sta::time_sta_ui [$end data_arrival_time]]
  if {$latest eq "" || $arrival > [lindex $latest 0]} {
    set latest [list $arrival [sta::time_sta_ui [$end data_required_time]] [get_full_name [[$end vertex] pin]]]
  }
}
if {$latest eq ""} {
  puts "Error: no path from a register to awake"
} else {
  puts [format "clock to awake %.4f required %.4f at %s" {*}$latest]
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
