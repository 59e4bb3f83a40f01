# Routed design at the typical Liberty with the flow's SPEF, power at 64 MHz while the modulator converts
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
source [file join [file dirname [info script]] routed.tcl]

# activity after CAL_DONE
# The clock runs at 64 MHz from the SDC. BS toggles at the idle loop's rate, about 0.15 per cycle on
# transistors at tt, which is also close to its rate at +-0.4 FS. RST_N and MEAS hold still. OpenSTA
# propagates these through the logic, so registers that hold after the search are still given
# some activity and the figure is an upper estimate.
set_power_activity -input_ports [get_ports BS] -activity 0.15
set_power_activity -input_ports [get_ports {RST_N MEAS}] -activity 0

report_power -digits 4

array set keys {}
set scene [sta::parse_scene keys]
lassign [lrange [sta::design_power $scene] 0 3] internal switching leakage total
foreach value [list $internal $switching $leakage $total] {
  if { ![string is double -strict $value] || $value < 0 } { error "report_power gave '$value'" }
}
if { $total <= 0 } { error "report_power gave no power" }
puts [format "logic_internal_uw = %.4f" [expr {1e6 * $internal}]]
puts [format "logic_switching_uw = %.4f" [expr {1e6 * $switching}]]
puts [format "logic_leakage_uw = %.6f" [expr {1e6 * $leakage}]]
puts [format "logic_power_uw = %.4f" [expr {1e6 * $total}]]
