# Final timing of the trim register

set results $::env(RESULTS_DIR)

# Load both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# Report worst slack for each corner
foreach corner {slow fast} {
  foreach side {max min} {
    puts [format "slack %s %s %.4f" $corner $side [sta::worst_slack -corner $corner -$side]]
  }
}

# Count the detailed router's markers
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "6_final.odb holds no DRC markers from the detailed router"
}
puts "route markers [$category getMarkerCount]"

# Report size
set scale [$block getDbUnitsPerMicron]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  set width [expr {([$box xMax] - [$box xMin]) / double($scale)}]
  set height [expr {([$box yMax] - [$box yMin]) / double($scale)}]
  puts [format "%s %.2fx%.2f" $name $width $height]
}
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] ne "CORE_SPACER"} {
    incr cells
  }
}
puts "cells $cells"
