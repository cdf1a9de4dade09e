# Worst-case picking tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lnameas

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-worst-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $channel
}

# Plain picks
puts "testing lowest, highest and largest magnitude in both orders"

foreach {name values} {
    ascending {13.2 14.1 15.8}
    descending {15.8 14.1 13.2}
    middle {14.1 13.2 15.8}
} {
    test lowest-$name "lowest of $values" -body {
        lnameas::lowest $values
    } -result 13.2

    test highest-$name "highest of $values" -body {
        lnameas::highest $values
    } -result 15.8
}

test magnitude-forward "largest magnitude picks a negative extreme" -body {
    lnameas::largest_magnitude {0.8 -1.3 1.1}
} -result 1.3

test magnitude-reverse "largest magnitude in the other order" -body {
    lnameas::largest_magnitude {1.1 -1.3 0.8}
} -result 1.3

test lowest-empty "picking from nothing fails" -body {
    lnameas::lowest {}
} -returnCodes error -match glob -result "*no values*"

# Intercept sides
puts "testing the lower IIP3 side in both orders"

# Pin -30 dBm, one side at -10 - (-50) dB and the other at -11 - (-45) dB, so -10 and -13 dBm.
test iip3-high-worse "the high side is the worse one" -body {
    set figures [lnameas::iip3_figures -30.0 -10.0 -50.0 -11.0 -45.0]
    lmap name {iip3_dbm iip3_low_dbm iip3_high_dbm} {dict get $figures $name}
} -result {-13.0 -10.0 -13.0}

test iip3-low-worse "the low side is the worse one" -body {
    set figures [lnameas::iip3_figures -30.0 -11.0 -45.0 -10.0 -50.0]
    lmap name {iip3_dbm iip3_low_dbm iip3_high_dbm} {dict get $figures $name}
} -result {-13.0 -13.0 -10.0}

# Band picks
puts "testing band minimum and maximum in both orders"

proc write_sp {path s21_values s11_values} {
    set rows [list [list 0.5e9 0.1 0 2 0 0.01 0 0.1 0]]
    foreach frequency {5.15e9 5.25e9 5.35e9} s21 $s21_values s11 $s11_values {
        lappend rows [list $frequency $s11 0 $s21 0 0.01 0 0.1 0]
    }
    lappend rows [list 15e9 0.1 0 2 0 0.01 0 0.1 0]
    write_table $path {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2} $rows
}

foreach {name s21_values s11_values} {
    rising {4 5 6} {0.1 0.2 0.3}
    falling {6 5 4} {0.3 0.2 0.1}
} {
    set path [file join $scratch sp-$name.dat]
    write_sp $path $s21_values $s11_values
    set figures [lnameas::sp_figures [lnameas::read_table $path]]

    test band-s21-$name "lowest in-band S21, $name" -body {
        dict get $figures s21_min_db
    } -match near -result [list [expr {20.0 * log10(4.0)}] 1e-9]

    test band-s11-$name "highest in-band S11, $name" -body {
        dict get $figures s11_max_db
    } -match near -result [list [expr {20.0 * log10(0.3)}] 1e-9]

    test band-peak-$name "gain peak, $name" -body {
        dict get $figures s21_peak_ghz
    } -match near -result [list [expr {[lindex $s21_values 0] > [lindex $s21_values 2] ? 5.15 : 5.35}] 1e-9]

    # S21 at 2.45 GHz lies 1.95/4.65 of the way from 2 at 0.5 GHz to the 5.15 GHz value.
    test band-rejection-$name "rejection at 2.45 GHz, $name" -body {
        dict get $figures s21_2g45_rejection_db
    } -match near -result [list [expr {20.0 * log10(4.0 / (2.0 + 1.95 / 4.65 * ([lindex $s21_values 0] - 2.0)))}] 1e-9]
}

# Collector swing
puts "testing the largest |vce| and the lowest vce over HBTs given in both orders"

# Q1 settles from 2.5 V, which lies before the window and must not count.
proc write_large {folder first_offset first_swing second_swing} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * 5.25e9}]
    set rows {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 1e-12}]
        set emf [expr {0.05 * sin($omega * $time)}]
        set first [expr {$time < 0.3e-9 ? 2.5 : $first_offset + $first_swing * sin($omega * $time)}]
        set second [expr {0.9 + $second_swing * cos($omega * $time + 1.0)}]
        lappend rows [list $time [expr {5.0 * $emf}] $emf $first $second]
    }
    write_table [file join $folder large.dat] {time vout vemf vce_q1 vce_q2} $rows
    write_table [file join $folder large_ac.dat] {frequency vout vout vemf vemf} {{5.25e9 5 0 1 0}}
}

foreach {name first_offset first_swing second_swing expected trough} {
    first-higher 0.9 0.55 0.40 1.45 0.35
    second-higher 0.9 0.40 0.55 1.45 0.35
    negative-extreme -0.5 1.0 0.40 1.5 -1.5
} {
    set folder [file join $scratch large-$name]
    file mkdir $folder
    write_large $folder $first_offset $first_swing $second_swing
    set figures [lnameas::large_figures [lnameas::read_table [file join $folder large.dat]] \
        [lnameas::read_table [file join $folder large_ac.dat]] 0.5e-9 -22.0]

    test vce-$name "largest |vce|, $name" -body {
        dict get $figures vce_peak_v
    } -match near -result [list $expected 2e-3]

    test vce-trough-$name "lowest vce, $name" -body {
        dict get $figures vce_trough_v
    } -match near -result [list $trough 2e-3]
}

file delete -force $scratch
cleanupTests
