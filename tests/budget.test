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

# Match a list of values, each within 1e-3 relative
proc near2 {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach value $expected got $actual {
        if {![string is double -strict $got] || abs($got - $value) > 1e-3 * abs($value)} {
            return 0
        }
    }
    return 1
}
customMatch near2 near2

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

# Write a tank of known Q over a sweep in 10 MHz steps, and a bias point, in a folder of their own
proc write_case {name q {f0 5.25e9} {start 1e9} {stop 12e9} {ctot 0.8e-12} {sign 1} {op_rows 1}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set omega [expr {2.0 * acos(-1.0) * $f0}]
    set resistance 60.0
    set inductance [expr {$resistance / ($omega * $q)}]
    set capacitance [expr {$q / ($omega * $resistance)}]
    set rows {}
    set points [expr {int(round(($stop - $start) / 10e6)) + 1}]
    for {set index 0} {$index < $points} {incr index} {
        set frequency [expr {$start + $index * 10e6}]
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

# The -3 dB points are interpolated between 10 MHz rows, which reads Q within 0.5 %.
foreach {q f0} {1.0 5.25e9 2.0 5.25e9 4.0 5.25e9 8.0 5.25e9 20.0 3.2e9 4.0 7.7e9} {
    set folder [write_case tank-$q-$f0 $q $f0]
    test tank-q-$q-$f0 "loaded Q of a 60 ohm tank of Q $q at [expr {$f0 / 1e9}] GHz" -body {
        dict get [budget_of $folder] c1_loaded_q
    } -match near -result [list $q [expr {0.005 * $q}]]

    test tank-peak-$q-$f0 "peak of a 60 ohm tank of Q $q at [expr {$f0 / 1e9}] GHz" -body {
        set figures [budget_of $folder]
        list [dict get $figures c1_peak_ghz] [format %.3f [dict get $figures zc1_peak_ohm]]
    } -match near2 -result [list [expr {$f0 / 1e9}] 60.0]
}

test tank-z "|Z| at 5.25 GHz of a 60 ohm tank there" -body {
    dict get [budget_of [write_case tank-z 2.0]] zc1_ohm
} -match near -result {60.0 1e-6}

test tank-z-off "|Z| at 5.25 GHz of a tank of Q 20 at 3.2 GHz" -body {
    set omega [expr {2.0 * acos(-1.0) * 3.2e9}]
    lassign [parallel_rlc 5.25e9 60.0 [expr {60.0 / ($omega * 20.0)}] [expr {20.0 / ($omega * 60.0)}]] re im
    expr {abs([dict get [budget_of [write_case tank-z-off 20.0 3.2e9]] zc1_ohm] - hypot($re, $im)) < 1e-6}
} -result 1

test tank-budget "a tank of Q 20 at 3.2 GHz misses the budget of 4" -body {
    set figures [budget_of [write_case tank-budget 20.0 3.2e9]]
    lindex [lnameas::hold [dict create tt $figures] tt {{c1_loaded_q "" 4 *}}] 0 4
} -result 0

test tank-wide "a tank whose upper -3 dB point lies past 12 GHz is refused" -body {
    budget_of [write_case tank-wide 0.5]
} -returnCodes error -match glob -result "*within 3 dB of its 5.25 GHz peak above it*12 GHz*"

# Write a tank whose impedance is scaled by a real factor, the command prefix
# shape called with the frequency, to stand for what lifts |Z(c1)| outside the band
proc write_shaped_case {name q shape} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set omega [expr {2.0 * acos(-1.0) * 5.25e9}]
    set rows {}
    for {set index 0} {$index <= 1100} {incr index} {
        set frequency [expr {1e9 + $index * 10e6}]
        lassign [parallel_rlc $frequency 60.0 [expr {60.0 / ($omega * $q)}] [expr {$q / ($omega * 60.0)}]] zr zi
        set factor [{*}$shape $frequency]
        lassign [series_rc $frequency 1.5 0.8e-12] br bi
        lappend rows [list $frequency [expr {$factor * $zr}] [expr {$factor * $zi}] $br $bi]
    }
    write_table [file join $folder budget.dat] {frequency z_c1 z_c1 z_b1 z_b1} $rows
    write_table [file join $folder budget_op.dat] {vsup ie_q1 ie_q2 rd_drop iref1_pin iref2_pin} \
        {{1.2 2.5e-3 3.0e-3 0.14 0.89 0.87}}
    return $folder
}

# Rise linearly from 1 outside low to high, in hertz
proc rise_outside {low high frequency} {
    expr {1.0 + max(0.0, $low - $frequency) / 1e9 + max(0.0, $frequency - $high) / 1e9}
}

# Add a narrow bump of the given height at centre
proc bump {centre height frequency} {
    expr {1.0 + $height * exp(-1.0 * (($frequency - $centre) / 0.3e9) ** 2)}
}

test tank-masked "a Q 1.5 tank whose upper skirt turns up above 6.5 GHz reads its Q from below" -body {
    set figures [budget_of [write_shaped_case tank-masked 1.5 {rise_outside 0 6.5e9}]]
    list [format %.2f [dict get $figures c1_peak_ghz]] [format %.2f [dict get $figures c1_loaded_q]]
} -result {5.25 1.50}

test tank-masked-upper "a Q 1.5 tank whose lower skirt turns up under 4.5 GHz reads its Q from above" -body {
    set figures [budget_of [write_shaped_case tank-masked-upper 1.5 {rise_outside 4.5e9 20e9}]]
    list [format %.2f [dict get $figures c1_peak_ghz]] [format %.2f [dict get $figures c1_loaded_q]]
} -result {5.25 1.50}

test tank-masked-nearest "the peak nearest 5.25 GHz is judged, not a higher one at 10.5 GHz" -body {
    set figures [budget_of [write_shaped_case tank-masked-nearest 4.0 {bump 10.5e9 30.0}]]
    list [format %.2f [dict get $figures c1_peak_ghz]] [format %.2f [dict get $figures c1_loaded_q]]
} -result {5.25 4.00}

test tank-masked-both "a peak that turns up on both sides before it falls 3 dB is refused" -body {
    budget_of [write_shaped_case tank-masked-both 0.3 {rise_outside 4.5e9 6.5e9}]
} -returnCodes error -match glob -result "*turns up on both sides*"

test tank-low-edge "a tank whose lower -3 dB point lies under the sweep is refused" -body {
    budget_of [write_case tank-low-edge 4.0 5.25e9 5.0e9 12e9]
} -returnCodes error -match glob -result "*within 3 dB of its 5.25 GHz peak below it*5 GHz*"

test tank-edge-peak "a peak on the sweep's last row is refused" -body {
    budget_of [write_case tank-edge-peak 4.0 5.25e9 1e9 5.25e9]
} -returnCodes error -match glob -result "*above it*"

# Input capacitance
puts "testing the base capacitance on a series RC"

test ctot "0.8 pF behind 1.5 ohm reads 0.8 pF" -body {
    dict get [budget_of [write_case ctot 1.0]] ctot_pf
} -match near -result {0.8 1e-9}

test ctot-inductive "an inductive base is refused" -body {
    budget_of [write_case inductive 1.0 5.25e9 1e9 12e9 0.8e-12 -1]
} -returnCodes error -match glob -result "*not capacitive*"

# Bias point
puts "testing the bias point figures"

test bias "currents in mA and voltages in V" -body {
    set figures [budget_of [write_case bias 1.0]]
    lmap name {ie_q1_ma ie_q2_ma rd_drop_v iref1_v iref2_v} {format %.4f [dict get $figures $name]}
} -result {2.5000 3.0000 0.1400 0.8900 0.8700}

test bias-two-rows "a bias table of two rows is refused" -body {
    budget_of [write_case two-rows 1.0 5.25e9 1e9 12e9 0.8e-12 1 2]
} -returnCodes error -match glob -result "*holds 2 rows*"

# Missing, short and garbled input
puts "testing missing, short and garbled budget input"

test missing-column "a table without z_b1 is refused" -body {
    set folder [write_case no-base 1.0]
    write_table [file join $folder budget.dat] {frequency z_c1 z_c1} {{5.2e9 1 0} {5.25e9 1 0} {5.3e9 1 0}}
    budget_of $folder
} -returnCodes error -match glob -result "*no column z_b1*"

test no-center "a sweep without a 5.25 GHz row is refused" -body {
    budget_of [write_case no-center 1.0 5.25e9 1.005e9 12.005e9]
} -returnCodes error -match glob -result "*no row at 5.25 GHz*"

test empty-file "an empty bias file is refused" -body {
    set folder [write_case empty 1.0]
    close [open [file join $folder budget_op.dat] w]
    budget_of $folder
} -returnCodes error -match glob -result "*is empty*"

# Run the post script as signoff sim does
proc run_budget {folder args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches post budget.tcl] $folder \
        -start 1e9 -stop 12e9 -points 1101 {*}$args 2>@1} output]
    list $status $output
}

proc drop_row {folder where} {
    set path [file join $folder budget.dat]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set row [expr {$where eq "tail" ? [llength $lines] - 1 : [llength $lines] / 2}]
    set channel [open $path w]
    puts $channel [join [lreplace $lines $row $row] \n]
    close $channel
}

test post-good "the post script prints the figures of a whole sweep" -body {
    lassign [run_budget [write_case post-good 2.0]] status output
    list $status [regexp -line {^c1_loaded_q = 2.00\d\d$} $output] [regexp -line {^c1_peak_ghz = 5.2500$} $output]
} -result {0 1 1}

foreach where {tail middle} {
    test post-short-$where "the post script refuses a sweep with a row dropped from its $where" -body {
        set folder [write_case post-$where 2.0]
        drop_row $folder $where
        lassign [run_budget $folder] status output
        list $status [string match "*holds 1100 rows, the sweep has 1101*" $output] [regexp -line {^\S+ = } $output]
    } -result {1 1 0}
}

test post-missing "the post script prints no figure without its files" -body {
    set folder [file join $scratch nothing]
    file mkdir $folder
    lassign [run_budget $folder] status output
    list $status [regexp -line {^\S+ = } $output]
} -result {1 0}

test post-no-points "the post script needs the sweep" -body {
    set status [catch {exec [info nameofexecutable] [file join $root benches post budget.tcl] \
        [write_case post-no-points 2.0] 2>@1} output]
    list $status [string match "*option -start is required*" $output]
} -result {1 1}

# Figures printed by signoff sim
puts "testing the reading of signoff sim lines and the budget bounds"

proc sim_case {} {
    global root
    set channel [open [file join $root tests cases budget sim.txt]]
    set text [read $channel]
    close $channel
    return $text
}

test sim-read "two corners are read, other lines are passed over" -body {
    set corners [lnameas::sim_figures [sim_case] budget]
    list [dict keys $corners] [dict get $corners slow_hot zc1_ohm] [dict size [dict get $corners tt]]
} -result {{tt slow_hot} 62.95 8}

test sim-garbled "a figure that is not a number is refused" -body {
    lnameas::sim_figures "budget tt: zc1_ohm=66.2, ctot_pf=nan" budget
} -returnCodes error -match glob -result "*unparsed figure 'ctot_pf=nan'*"

test sim-failed-corner "a line of the bench without figures is refused" -body {
    lnameas::sim_figures "budget tt: zc1_ohm=66.2\nbudget slow_hot failed" budget
} -returnCodes error -match glob -result "*unparsed line*"

test sim-failed-message "a failure message in place of figures is refused" -body {
    lnameas::sim_figures "budget tt: zc1_ohm=66.2\nbudget slow_hot: ngspice stopped" budget
} -returnCodes error -match glob -result "*unparsed figure 'ngspice stopped'*"

test sim-supply-key "a corner at another supply is read under its own key" -body {
    set corners [lnameas::sim_figures "large fast_cold: vce_peak_v=1.4\nlarge fast_cold vdd=1.32: vce_peak_v=1.5" large]
    list [dict keys $corners] [dict get $corners {fast_cold vdd=1.32} vce_peak_v]
} -result {{fast_cold {fast_cold vdd=1.32}} 1.5}

test hold-named-corner "a bound on a named corner that was not printed is refused" -body {
    lnameas::hold [lnameas::sim_figures [sim_case] budget] {tt} {{zc1_ohm "" 70 {tt slow_cold}}}
} -returnCodes error -match glob -result "*corner slow_cold was not printed*"

test sim-empty "no line of the bench is refused" -body {
    lnameas::sim_figures "Not a sign-off." budget
} -returnCodes error -match glob -result "*no line of bench budget*"

test sim-twice "a corner printed twice is refused" -body {
    lnameas::sim_figures "budget tt: a=1\nbudget tt: a=2" budget
} -returnCodes error -match glob -result "*printed twice*"

test hold-bounds "each bound is judged at its corners only" -body {
    set corners [lnameas::sim_figures [sim_case] budget]
    lmap row [lnameas::hold $corners {tt slow_hot} {
        {zc1_ohm "" 65 *}
        {rd_drop_v 0.09 0.19 tt}
    }] {lassign $row corner name value bound met; list $corner $name $met}
} -result {{tt zc1_ohm 0} {slow_hot zc1_ohm 1} {tt rd_drop_v 1}}

test hold-edge "a value on its bound is met, one just over is not" -body {
    lmap limit {70 69.999} {
        lindex [lnameas::hold {tt {z 70}} tt [list [list z "" $limit *]]] 0 4
    }
} -result {1 0}

test hold-missing-corner "a corner that was not printed is refused" -body {
    lnameas::hold [lnameas::sim_figures [sim_case] budget] {tt fast_cold} {{zc1_ohm "" 70 *}}
} -returnCodes error -match glob -result "*corner fast_cold was not printed*"

test hold-missing-figure "a bounded figure that a corner lacks is refused" -body {
    lnameas::hold [lnameas::sim_figures [sim_case] budget] {tt} {{gain_db 10 "" *}}
} -returnCodes error -match glob -result "*printed no figure gain_db*"

file delete -force $scratch
