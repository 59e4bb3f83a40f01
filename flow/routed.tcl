# Routed design with the flow's SPEF and the SDC, timed at the Liberty that the caller sets in liberty
set results $::env(PAISA_CAL_RESULTS)

foreach file [list $results/6_final.odb $results/6_final.spef $liberty $::env(PAISA_CAL_SDC)] {
  if { ![file exists $file] } { error "missing $file" }
}

read_db $results/6_final.odb
read_liberty $liberty
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(PAISA_CAL_SDC)
