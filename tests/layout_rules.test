# Latch-up and wide-metal rule tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval layout_rules_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable driver [file join $root scripts layout_rules.tcl]
    variable folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] layout-rules-[pid]]

    # Run the driver and return its exit code and output
    proc run {args} {
        variable driver
        variable folder
        set code 0
        if {[catch {exec [info nameofexecutable] $driver -work $folder {*}$args 2>@1} output options]} {
            set status [dict get $options -errorcode]
            set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        }
        return [list $code $output]
    }

    # Run one drawn cell, print its verdict and return it
    proc check {name {cell {}} args} {
        variable folder
        lassign [run {*}$args [file join $folder $name.gds] {*}$cell] code output
        set lines [lsearch -all -inline -regexp [split $output \n] {[1-9]\d* violations,|^layout_rules: (?!engine ran)(?!/\S+\.gds cell)}]
        puts "  $name: exit $code[expr {[llength $lines] ? "\n    [join $lines "\n    "]" : ""}]"
        return [list $code $output]
    }

    proc verdict {result pattern} {
        lassign $result code output
        expr {$code != 0 && [regexp -line -- $pattern $output]}
    }

    proc clean {result rule} {
        lassign $result code output
        expr {$code == 0 && [regexp -line -- "^[string map {. \\.} $rule] +0 violations$" $output]}
    }

    # Rewrite a report with one line changed
    proc edit_report {name target replacement} {
        variable folder
        set channel [open [file join $folder $name.rpt]]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set index [lsearch -exact $lines $target]
        set lines [lreplace $lines $index $index {*}$replacement]
        set path [file join $folder $name-edited.rpt]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        return $path
    }
}

# Draw the test cells
file delete -force $layout_rules_test::folder
file mkdir $layout_rules_test::folder
puts "drawing the rule test cells"
if {![info exists env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set, so no test cell can be drawn"
}
puts [exec $env(PYTHON_EXE) [file join $layout_rules_test::root tests cases layout_rules draw.py] $layout_rules_test::folder 2>@1]

puts "testing LU.b on N+ strips and on the kit's npn13G2"

test rules-lu-far "an N+ strip 25 um from its tie breaks LU.b" -body {
    layout_rules_test::verdict [layout_rules_test::check lu_far] {^LU\.b +1 violations, worst 27\.29\d+ um from a tie}
} -result 1

test rules-lu-near "an N+ strip 15 um from its tie keeps LU.b" -body {
    layout_rules_test::clean [layout_rules_test::check lu_near] LU.b
} -result 1

test rules-lu-long "a 40 um N+ strip with a tie at one end breaks LU.b" -body {
    layout_rules_test::verdict [layout_rules_test::check lu_long] {^LU\.b +1 violations, worst 41\.0000 um from a tie}
} -result 1

test rules-npn-ring "the npn13G2 ring counts as a tie" -body {
    layout_rules_test::clean [layout_rules_test::check npn_kit] LU.b
} -result 1

test rules-npn-no-ring "an npn13G2 without its ring breaks LU.b" -body {
    layout_rules_test::verdict [layout_rules_test::check npn_no_ring] {^LU\.b +1 violations, worst no substrate tie}
} -result 1

puts "testing the wide-metal spacing"

test rules-m1-close "0.5 um Metal1 lines 0.20 um apart break M1.e" -body {
    layout_rules_test::verdict [layout_rules_test::check m1_close] {^M1\.e +1 violations, worst 0\.2000 um space}
} -result 1

test rules-m1-apart "0.5 um Metal1 lines 0.22 um apart keep M1.e" -body {
    layout_rules_test::clean [layout_rules_test::check m1_apart] M1.e
} -result 1

test rules-m1-wide-close "12 um Metal1 lines 0.5 um apart break M1.f" -body {
    layout_rules_test::verdict [layout_rules_test::check m1_wide_close] {^M1\.f +1 violations, worst 0\.5000 um space}
} -result 1

test rules-m1-wide-apart "12 um Metal1 lines 0.6 um apart keep M1.f" -body {
    layout_rules_test::clean [layout_rules_test::check m1_wide_apart] M1.f
} -result 1

test rules-m3-close "0.5 um Metal3 lines 0.23 um apart break M3.e" -body {
    layout_rules_test::verdict [layout_rules_test::check m3_close] {^M3\.e +1 violations, worst 0\.2300 um space}
} -result 1

test rules-m3-apart "0.5 um Metal3 lines 0.24 um apart keep M3.e" -body {
    layout_rules_test::clean [layout_rules_test::check m3_apart] M3.e
} -result 1

test rules-tm2-close "6 um TopMetal2 lines 4.9 um apart break TM2.bR" -body {
    layout_rules_test::verdict [layout_rules_test::check tm2_close] {^TM2\.bR +1 violations, worst 4\.9000 um space}
} -result 1

test rules-tm2-apart "6 um TopMetal2 lines 5.0 um apart keep TM2.bR" -body {
    layout_rules_test::clean [layout_rules_test::check tm2_apart] TM2.bR
} -result 1

puts "testing missing input and garbled reports"

test rules-missing-gds "a missing GDS fails" -body {
    layout_rules_test::verdict [layout_rules_test::check nosuch] {no GDS at}
} -result 1

test rules-missing-cell "a missing cell fails" -body {
    layout_rules_test::verdict [layout_rules_test::check m1_apart nosuch] {cell nosuch is not in the GDS}
} -result 1

test rules-missing-layer "N+ without any pSD layer fails as a missing layer" -body {
    layout_rules_test::verdict [layout_rules_test::check lu_no_psd] {layer pSD is missing but the cell has Activ}
} -result 1

test rules-engine-failure "a file that is no GDS fails in the engine" -body {
    set path [file join $layout_rules_test::folder text.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    layout_rules_test::verdict [layout_rules_test::check text] {engine failed}
} -result 1

test rules-garbled "a garbled report line fails" -body {
    set report [layout_rules_test::edit_report m1_apart "rule M1.e min 0.22 0" {"rule M1.e min 0.22 0" "violation M1.e 0.2O00 1.0 2.0"}]
    layout_rules_test::verdict [layout_rules_test::check m1_apart {} -report $report] {line \d+ is not understood}
} -result 1

test rules-truncated "a report without its end line fails" -body {
    set report [layout_rules_test::edit_report m1_apart end {}]
    layout_rules_test::verdict [layout_rules_test::check m1_apart {} -report $report] {no end line}
} -result 1

test rules-miscounted "a report whose count disagrees with its lines fails" -body {
    set report [layout_rules_test::edit_report m1_apart "rule M3.e min 0.24 0" {"rule M3.e min 0.24 1"}]
    layout_rules_test::verdict [layout_rules_test::check m1_apart {} -report $report] {lists 0 violations of M3\.e but counts 1}
} -result 1

file delete -force $layout_rules_test::folder
