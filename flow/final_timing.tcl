# Final timing and antennas of the routed design
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb

define_corners slow fast
foreach file $::env(SLOW_LIB_FILES) { read_liberty -corner slow $file }
foreach file $::env(FAST_LIB_FILES) { read_liberty -corner fast $file }

set ::clock_tree_built 1
read_sdc $::env(GADRES_SDC)

# The flow extracts one set of parasitics, so both corners use it.
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

# Slacks
foreach corner {slow fast} {
  foreach {check bound} {setup -max hold -min} {
    set slack [sta::worst_slack $bound -scene $corner]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      error "no $check paths timed at the $corner corner"
    }
    puts [format "figure %s_slack_%s_ns = %.4f" $check $corner $slack]
  }
}

foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -fields {slew capacitance} -digits 3
  report_checks -path_delay min -scenes $corner -fields {slew capacitance} -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Antennas
puts "figure antenna_violations = [check_antennas]"

# Size
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} { continue }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "figure cells = $cells"
puts [format "figure area_um2 = %.1f" $area]
