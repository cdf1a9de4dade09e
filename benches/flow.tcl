# lna_ctrl through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lnameas

lnameas::post flow {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }
    set flow_home [lnameas::environment FLOW_HOME]
    lnameas::environment PDK_ROOT
    set config [file join $root flow lna_ctrl config.mk]
    set results [file join $folder results ihp-sg13g2 lna_ctrl base]
    set logs [file join $folder logs ihp-sg13g2 lna_ctrl base]
    set reports [file join $folder reports ihp-sg13g2 lna_ctrl base]

    # Start from an empty work folder
    # The flow is a make, so an old result would otherwise stand.
    foreach name {results logs reports objects} {
        file delete -force [file join $folder $name]
    }
    file mkdir $folder

    # Run the flow
    # abc hangs under a long TMPDIR, so the flow gets /tmp.
    puts "running the flow in $folder"
    flush stdout
    set ::env(TMPDIR) /tmp
    set log [file join $folder flow.log]
    set started [clock milliseconds]
    if {[catch {exec make -f [file join $flow_home Makefile] DESIGN_CONFIG=$config WORK_HOME=$folder >& $log}]} {
        lnameas::fail "the flow failed; see $log"
    }
    puts [format "the flow took %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    foreach name {6_final.odb 6_final.spef 6_final.gds} {
        if {![file isfile [file join $results $name]]} {
            lnameas::fail "the flow wrote no $name"
        }
    }

    # Time the routed block at both corners
    puts "timing the routed block"
    flush stdout
    set ::env(LNA_FLOW_RESULTS) $results
    set ::env(LNA_FLOW_SDC) [file join $root flow lna_ctrl constraint.sdc]
    set timing [file join $folder final_timing.log]
    if {[catch {exec openroad -no_init -exit [file join $root flow lna_ctrl final_timing.tcl] >& $timing}]} {
        lnameas::fail "the timing run failed; see $timing"
    }
    set text [lnameas::slurp $timing]
    set worst [lnameas::worst_slacks $text {setup hold} {slow fast}]
    set measured [dict create setup_slack_ns {} hold_slack_ns {} route_violations {}]
    foreach check {setup hold} {
        set values {}
        foreach corner {slow fast} {
            set value [dict get $worst $check $corner]
            dict set measured ${check}_slack_${corner}_ns $value
            lappend values $value
        }
        dict set measured ${check}_slack_ns [lnameas::lowest $values]
    }
    dict set measured route_violations \
        [lnameas::route_violations [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    foreach name {cells cell_area_um2 core_area_um2} {
        dict set measured $name [lnameas::printed_value $text $name]
    }

    # Place the block beside the core
    file mkdir [file join $root build gds]
    file copy -force [file join $results 6_final.gds] [file join $root build gds lna_ctrl.gds]

    lnameas::figures $measured
}
