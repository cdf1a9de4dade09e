#!/usr/bin/env tclsh
# Latch-up and wide-metal rules

set root [file dirname [file dirname [file normalize [info script]]]]

set rules {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

# Needed layer, the rules that read it, and the layers that show such devices
set needs {
    {Activ     {LU.b}          {TRANS}}
    {pSD       {LU.b}          {Activ}}
    {Metal1    {M1.e M1.f}     {Cont Via1}}
    {Metal2    {M2.e M2.f}     {Via1 Via2}}
    {Metal3    {M3.e M3.f}     {Via2 Via3}}
    {Metal4    {M4.e M4.f}     {Via3 Via4}}
    {Metal5    {M5.e M5.f}     {Via4 TopVia1}}
    {TopMetal2 {TM2.bR}        {TopVia2}}
}

proc stop {message} {
    puts stderr "layout_rules: $message"
    exit 1
}

proc usage {} {
    stop "usage: layout_rules.tcl ?-work DIR? ?-report FILE? GDS ?CELL?"
}

# Read the options
set work [file join $root build work rules]
set reread ""
while {[string match -* [lindex $argv 0]]} {
    if {[llength $argv] < 2} usage
    switch -- [lindex $argv 0] {
        -work   {set work [lindex $argv 1]}
        -report {set reread [lindex $argv 1]}
        default usage
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 1 || [llength $argv] > 2} usage
lassign $argv gds cell
if {![file isfile $gds]} {
    stop "no GDS at $gds"
}
puts "layout_rules: [file normalize $gds] cell [expr {$cell eq {} ? {(top)} : $cell}]"

# Run the engine
if {$reread ne ""} {
    set report $reread
} else {
    if {![info exists env(PYTHON_EXE)] || ![file executable $env(PYTHON_EXE)]} {
        stop "PYTHON_EXE does not name a Python with the klayout module"
    }
    file mkdir $work
    set report [file join $work [expr {$cell eq {} ? [file rootname [file tail $gds]] : $cell}].rpt]
    file delete $report
    set engine [file join $root scripts layout_rules.py]
    set started [clock milliseconds]
    if {[catch {exec $env(PYTHON_EXE) $engine $gds [expr {$cell eq {} ? "-" : $cell}] $report 2>@1} output]} {
        stop "engine failed: [string trim $output]"
    }
    puts "layout_rules: engine ran in [expr {([clock milliseconds] - $started) / 1000.0}] s, report $report"
}
if {![file isfile $report]} {
    stop "no report at $report"
}

# Parse the report
set channel [open $report]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
if {[lindex $lines 0] ne "layout_rules 1"} {
    stop "$report line 1 is not a layout_rules report: [lindex $lines 0]"
}
set number 1
set ended 0
set counts [dict create]
set declared [dict create]
set found [dict create]
foreach line [lrange $lines 1 end] {
    incr number
    if {$ended} {
        stop "$report line $number follows the end: $line"
    }
    if {[regexp {^cell (\S+)$} $line -> name]} {
        set reported_cell $name
    } elseif {[regexp {^dbu ([0-9.eE+-]+)$} $line]} {
    } elseif {[regexp {^layer (\S+) (\d+)/(\d+) (\d+)$} $line -> label layer datatype count]} {
        dict set counts $label $count
    } elseif {[regexp {^rule (\S+) (min|max) ([0-9.]+) (\d+)$} $line -> rule kind limit count]} {
        if {$rule ni $rules} {
            stop "$report line $number names an unknown rule: $line"
        }
        dict set declared $rule [list $kind $limit $count]
        dict set found $rule {}
    } elseif {[regexp {^violation (\S+) ([0-9.]+|none) (-?[0-9.]+) (-?[0-9.]+)$} $line -> rule value x y]} {
        if {![dict exists $declared $rule]} {
            stop "$report line $number has a violation before its rule: $line"
        }
        dict lappend found $rule [list $value $x $y]
    } elseif {$line eq "end"} {
        set ended 1
    } else {
        stop "$report line $number is not understood: $line"
    }
}
if {!$ended} {
    stop "$report has no end line, so the engine stopped early"
}
if {![info exists reported_cell]} {
    stop "$report names no cell"
}
if {$cell ne "" && $reported_cell ne $cell} {
    stop "$report is for cell $reported_cell, not $cell"
}

# Check that every rule and layer was reported
set problems {}
foreach rule $rules {
    if {![dict exists $declared $rule]} {
        stop "$report has no result for $rule"
    }
    lassign [dict get $declared $rule] kind limit count
    if {[llength [dict get $found $rule]] != $count} {
        stop "$report lists [llength [dict get $found $rule]] violations of $rule but counts $count"
    }
}
foreach need $needs {
    lassign $need label users shown_by
    if {![dict exists $counts $label]} {
        stop "$report has no count for layer $label"
    }
    if {[dict get $counts $label] > 0} continue
    foreach device $shown_by {
        if {![dict exists $counts $device]} {
            stop "$report has no count for layer $device"
        }
        if {[dict get $counts $device] > 0} {
            lappend problems "layer $label is missing but the cell has $device, so [join $users { and }] cannot be checked"
            break
        }
    }
}

# Print each rule with its worst case
set total 0
foreach rule $rules {
    lassign [dict get $declared $rule] kind limit count
    incr total $count
    if {$count == 0} {
        puts [format "%-7s %5d violations" $rule 0]
        continue
    }
    set worst ""
    foreach violation [dict get $found $rule] {
        set value [lindex $violation 0]
        set key [expr {$value eq "none" ? Inf : $value}]
        if {$worst eq ""
            || ($kind eq "max" && $key > [lindex $worst 0])
            || ($kind eq "min" && $key < [lindex $worst 0])} {
            set worst [linsert $violation 0 $key]
        }
    }
    lassign $worst key value x y
    if {$value eq "none"} {
        set what "no substrate tie in the cell"
    } elseif {$kind eq "max"} {
        set what "$value um from a tie (most $limit um)"
    } else {
        set what "$value um space (least $limit um)"
    }
    puts [format "%-7s %5d violations, worst %s at (%s, %s)" $rule $count $what $x $y]
}

# Report the verdict
foreach problem $problems {
    puts "layout_rules: $problem"
}
puts "layout_rules: $total violations in $reported_cell"
exit [expr {$total > 0 || [llength $problems] > 0}]
