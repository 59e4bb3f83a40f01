# Routed design at one corner (PAISA_CAL_CORNER is slow or fast) with the flow's SPEF and the SDC's 5% derate
set corner $::env(PAISA_CAL_CORNER)
set libraries [dict create \
  slow sky130_fd_sc_hd__ss_100C_1v60.lib \
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib]
if { ![dict exists $libraries $corner] } { error "unknown corner '$corner'" }
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/[dict get $libraries $corner]
source [file join [file dirname [info script]] routed.tcl]

# unrouted signal nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} || [$net isSpecial] } continue
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } continue
  if { [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
if { $unrouted == 0 && ![design_is_routed -verbose] } {
  error "design_is_routed finds an unrouted net that the count missed"
}
puts "unrouted = $unrouted"

# Only drivers without loads may lack parasitics (unused adder sums, tie outputs, tree dummies).
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation \n] {
  set name [string map {\\ ""} [string trim $line]]
  if { $name eq "" || [string match "Found *" $name] } continue
  set pin [get_pins $name]
  set loads [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == input"]
  if { [llength $loads] } { error "$name drives [llength $loads] loads without parasitics" }
}

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts "electrical = $electrical"

# setup at slow, hold at fast
if { $corner eq "slow" } {
  set name setup_slack_ns
  set slack [sta::worst_slack_cmd max]
} else {
  set name hold_slack_ns
  set slack [sta::worst_slack_cmd min]
}
if { ![string is double -strict $slack] || abs($slack) > 1e-3 } {
  error "no constrained path at the $corner corner (worst slack '$slack')"
}
puts [format "%s = %.4f" $name [sta::time_sta_ui $slack]]
