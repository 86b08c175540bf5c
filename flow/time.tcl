# Routed sequencer at one Liberty corner, with its parasitics and a 5% derate
read_db $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIB)
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQUENCER_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Cells other than fillers
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts [format "placed cells %d %.2f um2" $cells $area]
