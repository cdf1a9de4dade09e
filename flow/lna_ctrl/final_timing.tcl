# Final timing and size of lna_ctrl

set results $::env(LNA_FLOW_RESULTS)
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Load the routed block at both corners
define_corners slow fast
read_liberty -corner slow $cells/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $cells/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(LNA_FLOW_SDC)
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst slack of each check
foreach corner {slow fast} {
    puts "== setup $corner"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "== hold $corner"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
puts "== end"

# Count the logic's cells and their area
set count 0
set area 0.0
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] ne "CORE"} {
        continue
    }
    incr count
    set area [expr {$area + [$master getWidth] * [$master getHeight] / double($units * $units)}]
}
set core [$block getCoreArea]
puts "cells = $count"
puts [format "cell_area_um2 = %.3f" $area]
puts [format "core_area_um2 = %.3f" [expr {[$core dx] * [$core dy] / double($units * $units)}]]
