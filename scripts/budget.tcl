# Plan budgets

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lnameas
cd $root

# Pass any words after the configuration to signoff sim (--out, -j)
set config [expr {[llength $argv] ? [lindex $argv 0] : "signoff/lna.toml"}]
set sim_options [lrange $argv 1 end]
set corners {tt slow_hot slow_cold fast_cold}

# Bounds as bench, figure, least, most and corners (* for all four)
set bounds {
    {budget zc1_ohm               ""   70   *}
    {budget c1_loaded_q           ""   4    *}
    {budget ctot_pf               0.7  0.9  *}
    {budget rd_drop_v             0.09 0.19 tt}
    {budget ie_q1_ma              2.5  3.0  tt}
    {budget ie_q2_ma              3.0  ""   tt}
    {sp     s21_db                17   ""   tt}
    {sp     s21_db                15   ""   slow_hot}
    {sp     s21_peak_ghz          4.8  5.8  *}
    {sp     s21_2g45_rejection_db 10   ""   *}
    {sp     mu_min                1.1  ""   tt}
    {large  gain_drop_db          ""   0.5  tt}
    {large  vce_peak_v            ""   1.5  {{fast_cold vdd=1.32}}}
    {large  vce_trough_v          0.5  ""   slow_cold}
    {mode_cost nf_cost_db         ""   0.1  tt}
    {mode_cost s21_cost_db        ""   0.3  tt}
}

# Read the budget rows of the pending list
proc pending_budgets {path} {
    set rows [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^budget:([a-z0-9_]+)\s+(.+)$} $line -> name reason]} {
            dict set rows $name $reason
        }
    }
    close $channel
    return $rows
}

# Run each bench once at the corners its bounds use
# Mismatch samples are left out with --samples 0, because the budgets are
# nominal figures and a sampled line carries ranges, not numbers.
if {[catch {
    set rows {}
    foreach bench [lsort -unique [lmap bound $bounds {lindex $bound 0}]] {
        set own [lmap bound $bounds {
            if {[lindex $bound 0] ne $bench} continue
            lrange $bound 1 end
        }]
        set used {}
        foreach bound $own {
            set keys [lindex $bound 3]
            foreach key [expr {$keys eq "*" ? $corners : $keys}] {
                lappend used [lindex $key 0]
            }
        }
        set command [list signoff sim $config $bench --corner [join [lsort -unique $used] ,] --samples 0 {*}$sim_options]
        puts "budget: running $command"
        flush stdout
        if {[catch {exec {*}$command 2>@1} text]} {
            lnameas::fail "signoff sim failed:\n$text"
        }
        set figures [lnameas::sim_figures $text $bench]
        foreach row [lnameas::hold $figures $corners $own] {
            lappend rows [linsert $row 1 $bench]
        }
    }
    set listed [pending_budgets [file join $root signoff pending]]
} message]} {
    puts stderr "budget: $message"
    exit 1
}

# Judge each figure
# A miss listed in signoff/pending is open, any other miss fails, and so does
# a listed row under which nothing misses.
set failed 0
set open_rows {}
set misses {}
foreach row $rows {
    lassign $row corner bench name value bound met
    if {$met} {
        set verdict met
    } elseif {[dict exists $listed $name]} {
        set verdict "open (pending)"
        lappend open_rows $name
    } else {
        set verdict MISSED
        lappend misses "missed: $bench.$name at $corner"
        incr failed
    }
    puts [format "%-20s %-20s %10.4f  %-30s %s" $corner $bench.$name $value $bound $verdict]
}
foreach miss $misses {
    puts $miss
}
foreach name [dict keys $listed] {
    if {$name ni $open_rows} {
        puts "budget:$name is pending, but it is met wherever it is held"
        incr failed
    }
}
if {$failed} {
    puts "budget: $failed missed"
} else {
    puts "budget: held, [llength [lsort -unique $open_rows]] open"
}
exit [expr {$failed > 0}]
