# ==============================================================================
# layout_figures.tcl    routing markers and size of the routed controller
# ==============================================================================
set results $::env(ALARS_FLOW_RESULTS)

# ------------------------------------------------------------------------------
# Routing markers
# ------------------------------------------------------------------------------
# Detailed routing leaves its violations as markers under the category DRC
proc marker_count {category} {
  set count [$category getMarkerCount]
  foreach inner [$category getMarkerCategories] {
    incr count [marker_count $inner]
  }
  return $count
}

read_db $results/5_route.odb
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "5_route.odb has no DRC marker category"
}
puts "violations = [marker_count $category]"

# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------
set micron [$block getDbUnitsPerMicron]
set die    [$block getDieArea]
set cells  0
set area   0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
puts "cell_count = $cells"
puts [format "cell_area_um2 = %.1f" $area]
