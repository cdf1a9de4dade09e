# Plan budget reduction tests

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

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-budget-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    close $channel
}

# Impedance of R, L and C in parallel, as {re im}
proc parallel_rlc {frequency resistance inductance capacitance} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set g [expr {1.0 / $resistance}]
    set b [expr {$omega * $capacitance - 1.0 / ($omega * $inductance)}]
    set magnitude [expr {$g * $g + $b * $b}]
    list [expr {$g / $magnitude}] [expr {-$b / $magnitude}]
}

# Impedance of R and C in series
proc series_rc {frequency resistance capacitance} {
    list $resistance [expr {-1.0 / (2.0 * acos(-1.0) * $frequency * $capacitance)}]
}

# Write an AC table and a bias point in a folder of their own
proc write_case {name q {ctot 0.8e-12} {sign 1} {op_rows 1}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set center 5.25e9
    set omega [expr {2.0 * acos(-1.0) * $center}]
    set resistance 60.0
    set inductance [expr {$resistance / ($omega * $q)}]
    set capacitance [expr {$q / ($omega * $resistance)}]
    set rows {}
    foreach frequency {5.2e9 5.25e9 5.3e9} {
        lassign [parallel_rlc $frequency $resistance $inductance $capacitance] zr zi
        lassign [series_rc $frequency 1.5 $ctot] br bi
        lappend rows [list $frequency $zr $zi $br [expr {$sign * $bi}]]
    }
    write_table [file join $folder budget.dat] {frequency z_c1 z_c1 z_b1 z_b1} $rows
    set op {}
    for {set row 0} {$row < $op_rows} {incr row} {
        lappend op [list [expr {1.2 + $row}] 2.5e-3 3.0e-3 0.14 0.89 0.87]
    }
    write_table [file join $folder budget_op.dat] {vsup ie_q1 ie_q2 rd_drop iref1_pin iref2_pin} $op
    return $folder
}

proc budget_of {folder} {
    lnameas::budget_figures [lnameas::read_table [file join $folder budget_op.dat]] \
        [lnameas::read_table [file join $folder budget.dat]]
}

# Tank of known Q
puts "testing the c1 impedance and loaded Q on parallel RLC tanks"

# The central difference over +-50 MHz reads a tank's Q within 0.2 % at Q = 4.
foreach q {0.5 2.0 4.0} {
    set folder [write_case tank-$q $q]
    test tank-q-$q "loaded Q of a 60 ohm tank of Q $q" -body {
        dict get [budget_of $folder] c1_loaded_q
    } -match near -result [list $q [expr {0.005 * $q}]]

    test tank-z-$q "|Z| at resonance of a 60 ohm tank of Q $q" -body {
        dict get [budget_of $folder] zc1_ohm
    } -match near -result {60.0 1e-6}
}

# Input capacitance
puts "testing the base capacitance on a series RC"

test ctot "0.8 pF behind 1.5 ohm reads 0.8 pF" -body {
    dict get [budget_of [write_case ctot 1.0]] ctot_pf
} -match near -result {0.8 1e-9}

test ctot-inductive "an inductive base is refused" -body {
    budget_of [write_case inductive 1.0 0.8e-12 -1]
} -returnCodes error -match glob -result "*not capacitive*"

# Bias point
puts "testing the bias point figures"

test bias "currents in mA and voltages in V" -body {
    set figures [budget_of [write_case bias 1.0]]
    lmap name {ie_q1_ma ie_q2_ma rd_drop_v iref1_v iref2_v} {format %.4f [dict get $figures $name]}
} -result {2.5000 3.0000 0.1400 0.8900 0.8700}

test bias-two-rows "a bias table of two rows is refused" -body {
    budget_of [write_case two-rows 1.0 0.8e-12 1 2]
} -returnCodes error -match glob -result "*holds 2 rows*"

# Missing and garbled input
puts "testing missing and garbled budget input"

test missing-column "a table without z_b1 is refused" -body {
    set folder [write_case no-base 1.0]
    write_table [file join $folder budget.dat] {frequency z_c1 z_c1} {{5.2e9 1 0} {5.25e9 1 0} {5.3e9 1 0}}
    budget_of $folder
} -returnCodes error -match glob -result "*no column z_b1*"

test edge-row "a centre on the last row has no Q" -body {
    set folder [write_case edge 1.0]
    write_table [file join $folder budget.dat] {frequency z_c1 z_c1 z_b1 z_b1} \
        {{5.2e9 60 0 1 -30} {5.25e9 60 0 1 -30}}
    budget_of $folder
} -returnCodes error -match glob -result "*row either side*"

test empty-file "an empty bias file is refused" -body {
    set folder [write_case empty 1.0]
    close [open [file join $folder budget_op.dat] w]
    budget_of $folder
} -returnCodes error -match glob -result "*is empty*"

test post-missing "the post script prints no figure without its files" -body {
    set folder [file join $scratch nothing]
    file mkdir $folder
    set status [catch {exec [info nameofexecutable] [file join $root benches post budget.tcl] $folder} output]
    list $status [regexp -line {^\S+ = } $output]
} -result {1 0}

file delete -force $scratch
