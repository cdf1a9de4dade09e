# Flow reduction tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ctrl]
lappend auto_path [file join $root meas]
package require lnameas

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lna-flow-[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Replace one line that the text holds exactly once
proc spoiled {text from to} {
    set first [string first $from $text]
    if {$first < 0 || $first != [string last $from $text]} {
        error "the text does not hold '$from' exactly once"
    }
    string map [list $from $to] $text
}

set timing [read_text [file join $cases timing_typed.txt]]

# Worst slacks from OpenSTA
puts "testing the slack reduction on a short timing log"

test slack-known "each check and corner gives its lowest group" -body {
    lnameas::worst_slacks $timing {setup hold} {slow fast}
} -result {setup {slow 2.25 fast 4.75} hold {slow 0.125 fast -0.0625}}

test slack-figures "the log's size figures are read once each" -body {
    lmap name {cells cell_area_um2 core_area_um2} {lnameas::printed_value $timing $name}
} -result {12.0 250.125 400.0}

foreach {name from to message} {
    garbled "clk                                     2.2500" "clk  2.2500 ns"
        "line 7: cannot read 'clk  2.2500 ns' in the setup slow section"
    unreadable "clk                                     6.0000" "clk                                     6.0x"
        "line 19: cannot read 'clk                                     6.0x' in the setup fast section"
    missing "== hold fast" "== hold typical"
        "no hold section for corner fast"
    repeated "== setup fast" "== setup slow"
        "line 15: a second section setup slow"
} {
    test slack-$name "a timing log with '$from' spoiled is refused" -body {
        lnameas::worst_slacks [spoiled $timing $from $to] {setup hold} {slow fast}
    } -returnCodes error -result $message
}

test slack-empty "a section without slack is refused" -body {
    set text [spoiled $timing "asynchronous                            0.1250\nclk                                     0.5000\n" ""]
    lnameas::worst_slacks $text {setup hold} {slow fast}
} -returnCodes error -result "the hold section for corner slow holds no slack"

test slack-truncated "a log cut after the slow corner is refused" -body {
    lnameas::worst_slacks [join [lrange [split $timing \n] 0 13] \n] {setup hold} {slow fast}
} -returnCodes error -result "no setup section for corner fast"

test slack-no-size "a log without its cell count is refused" -body {
    lnameas::printed_value [spoiled $timing "cells = 12\n" ""] cells
} -returnCodes error -result "the output prints no cells"

# Violations left by the router
puts "testing the count of routing violations"

set route_log [file join $cases route_typed.txt]
set route_report [file join $cases route_drc_typed.txt]

test route-known "the last count of the log stands when the report agrees" -body {
    lnameas::route_violations $route_log $route_report
} -result 2

test route-clean "a clean route gives zero with an empty report" -body {
    set log [write_text [file join $scratch clean.log] \
        "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0198\] Complete detail routing.\n"]
    lnameas::route_violations $log [write_text [file join $scratch clean.rpt] ""]
} -result 0

test route-disagree "a report that lists fewer violations than the log counts is refused" -body {
    set report [write_text [file join $scratch one.rpt] [join [lrange [split [read_text $route_report] \n] 0 2] \n]]
    lnameas::route_violations $route_log $report
} -returnCodes error -match glob -result "*one.rpt lists 1 violations, the log counts 2"

test route-unfinished "a log without completed detailed routing is refused" -body {
    set log [write_text [file join $scratch unfinished.log] \
        [spoiled [read_text $route_log] "\[INFO DRT-0198\] Complete detail routing.\n" ""]]
    lnameas::route_violations $log $route_report
} -returnCodes error -match glob -result "*unfinished.log does not show detailed routing completed"

test route-no-count "a log without a count is refused" -body {
    set log [write_text [file join $scratch uncounted.log] "\[INFO DRT-0198\] Complete detail routing.\n"]
    lnameas::route_violations $log $route_report
} -returnCodes error -match glob -result "*uncounted.log gives no count of violations"

test route-no-report "a missing report is refused" -body {
    lnameas::route_violations $route_log [file join $scratch none.rpt]
} -returnCodes error -match glob -result "*none.rpt does not exist"

# The flow script without its tools
puts "testing that the flow script refuses a missing flow"

proc run_flow {flow_home} {
    global root scratch
    set saved [concat [array get ::env FLOW_HOME] [array get ::env SIGNOFF_DIR]]
    set ::env(SIGNOFF_DIR) [file join $scratch flow]
    if {$flow_home eq ""} {
        unset -nocomplain ::env(FLOW_HOME)
    } else {
        set ::env(FLOW_HOME) $flow_home
    }
    set status [catch {exec [info nameofexecutable] [file join $root benches flow.tcl] 2>@1} output]
    unset -nocomplain ::env(FLOW_HOME) ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status $output
}

test flow-unset "the flow script stops without FLOW_HOME" -body {
    run_flow ""
} -match glob -result {1 {*flow: FLOW_HOME is not set*no figures printed*}}

test flow-empty "the flow script stops on a FLOW_HOME without the flow" -body {
    file mkdir [file join $scratch empty]
    run_flow [file join $scratch empty]
} -match glob -result {1 {*flow: the flow failed; see *flow.log*no figures printed*}}

file delete -force $scratch
