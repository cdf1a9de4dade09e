# Mixer bench figure tests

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

# Compare the named figures of a dict, with the tolerance as the last word
proc figures_near {expected actual} {
    set tolerance [lindex $expected end]
    if {[catch {dict size $actual}]} {
        return 0
    }
    dict for {name value} [lrange $expected 0 end-1] {
        if {![dict exists $actual $name]} {
            return 0
        }
        set got [dict get $actual $name]
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch figures_near figures_near

# Report a refusal as its error code and message, so a test sees that it came from lnameas::fail
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return "[dict get $options -errorcode]: $message"
    }
    return "accepted: $message"
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-mixbench-[pid]]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1.0)}]

proc uniform_times {stop step} {
    set count [expr {int(round($stop / $step))}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# Sum of an offset and tones given as {amplitude frequency phase}
proc tones {times offset components} {
    global pi
    lmap time $times {
        set value $offset
        foreach component $components {
            lassign $component amplitude frequency phase
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase)}]
        }
        set value
    }
}

proc polar {magnitude degrees} {
    global pi
    set angle [expr {$degrees * $pi / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

proc db20 {value} {
    expr {20.0 * log10($value)}
}

# Build a table as lnameas::read_table returns it, complex columns named in complex
proc table {file scale_name scale columns {complex {}}} {
    set kinds [dict create]
    foreach name [dict keys $columns] {
        dict set kinds $name [expr {$name in $complex ? "complex" : "real"}]
    }
    dict create file $file rows [llength $scale] scale_name $scale_name scale $scale \
        names [dict keys $columns] kinds $kinds columns $columns
}

proc without {table name} {
    set names [lsearch -all -inline -not -exact [dict get $table names] $name]
    dict set table names $names
    dict unset table columns $name
    dict unset table kinds $name
    return $table
}

# Keep the rows up to a time
proc cut {table until} {
    set count [llength [lsearch -all [lmap time [dict get $table scale] {expr {$time <= $until}}] 1]]
    dict set table scale [lrange [dict get $table scale] 0 $count-1]
    dict set table rows $count
    foreach name [dict get $table names] {
        dict set table columns $name [lrange [dict get $table columns $name] 0 $count-1]
    }
    return $table
}

# Write a table as wrdata does, a complex column as two fields under one name twice
proc write_table {path table} {
    set header [list [dict get $table scale_name]]
    foreach name [dict get $table names] {
        lappend header $name
        if {[dict get $table kinds $name] eq "complex"} {
            lappend header $name
        }
    }
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    for {set row 0} {$row < [dict get $table rows]} {incr row} {
        set fields [list [lindex [dict get $table scale] $row]]
        foreach name [dict get $table names] {
            lappend fields {*}[lindex [dict get $table columns $name] $row]
        }
        puts $channel " [join [lmap value $fields {format %.15e $value}] {  }]"
    }
    close $channel
}

proc replace_line {path number text} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines $number-1 $number-1 $text] \n]
    close $channel
}

# I and Q at the IF, Q leading by 90 degrees plus the error, and the I plus
# pin on a common mode whose window halves differ by moves
proc baseband {times if i q error_deg moves start end {ripple {}}} {
    global pi
    set bb_i [tones $times 0.0 [list [list $i $if 0.5]]]
    set bb_q [tones $times 0.0 [list [list $q $if [expr {0.5 + (90.0 + $error_deg) * $pi / 180.0}]]]]
    set extra [tones $times 0.0 $ripple]
    set slope [expr {2.0 * $moves / ($end - $start)}]
    set bbi_p [lmap time $times value $bb_i other $extra {
        expr {0.9 + $slope * ($time - $start) + 0.5 * $value + $other}
    }]
    list $bb_i $bb_q $bbi_p
}

# Exchange the I and Q columns, and keep bbi_p on the new I
proc swap_iq {table} {
    set i [dict get $table columns bb_i]
    set q [dict get $table columns bb_q]
    dict set table columns bbi_p [lmap pin [dict get $table columns bbi_p] old $i new $q {
        expr {$pin + 0.5 * ($new - $old)}
    }]
    dict set table columns bb_i $q
    dict set table columns bb_q $i
    return $table
}

# Servo check
puts "testing the servo settling check"

set servo_times [uniform_times 220e-9 0.5e-9]

proc servo_table {moves} {
    global servo_times
    lassign [baseband $servo_times 5e6 0.2 0.2 0.0 $moves 10e-9 210e-9] bb_i bb_q bbi_p
    table servo.dat time $servo_times [dict create bb_i $bb_i bbi_p $bbi_p]
}

proc settled {moves} {
    global servo_times
    refusal {lnameas::check_servo_settled $servo_times [servo_table $moves] 10e-9 210e-9}
}

# Half the 0.2 V IF tone in bbi_p moves its halves by 93 mV, so it must be taken out
test servo-steady "a steady common mode under a 0.2 V IF tone is taken" -body {
    settled 0.0
} -result "accepted: "

set settle_limit $lnameas::mixer_settle_v
foreach {name share} {rising-under 0.9 falling-under -0.9 rising-over 1.1 falling-over -1.1 rising-far 3.0} {
    set moves [expr {$share * $settle_limit}]
    set result [expr {abs($share) < 1.0 ? "accepted: " : [format \
        "LNAMEAS: the baseband common mode moves %.2f mV within the window, so the servo has not settled" [expr {1e3 * $moves}]]}]
    test servo-$name "a common mode moving $share times the limit between the halves" -body {
        settled $moves
    } -result $result
}

test servo-missing "a table without bbi_p is refused" -body {
    refusal {lnameas::check_servo_settled $servo_times [without [servo_table 0.0] bbi_p] 10e-9 210e-9}
} -match glob -result "LNAMEAS: servo.dat has no column bbi_p (it has bb_i)"

test servo-short "a window past the data is refused" -body {
    refusal {lnameas::check_servo_settled $servo_times [servo_table 0.0] 10e-9 410e-9}
} -match glob -result "LNAMEAS: 410e-9 lies outside the data*"

# Conversion run
puts "testing one conversion run at a 100 MHz LO"

# The LO is scaled to 100 MHz so that 0.2 ns samples hold 20 a cycle of 2 LO
set conv_lo 100e6
set conv_if 5e6
set conv_start 10e-9
set conv_end 210e-9

# The incident half of the emf and its reflection at rfin, LO leakage on rfin,
# the baseband with LO ripple, both headrooms with a dip before the window, and
# the supply current
proc conversion_table {settings {lo 100e6} {if 5e6} {stop 220e-9} {step 0.2e-9} {start 10e-9} {end 210e-9}} {
    global pi
    set run [dict merge {emf 0.02 gamma 0.1 gamma_deg 120.0 leak 1e-4 i 0.09 q 0.09 error_deg 0.0
        moves 0.0 ripple_lo 2e-3 ripple_2lo 5e-4 vce_i 0.5 vce_q 0.45 supply 0.5e-3} $settings]
    dict with run {}
    set times [uniform_times $stop $step]
    set rf [expr {$lo + $if}]
    lassign [polar $gamma $gamma_deg] gamma_re gamma_im
    set reflected [expr {0.5 * $emf * hypot(1.0 + $gamma_re, $gamma_im)}]
    set reflected_phase [expr {0.3 + atan2($gamma_im, 1.0 + $gamma_re)}]
    lassign [baseband $times $if $i $q $error_deg $moves $start $end \
        [list [list $ripple_lo $lo 0.2] [list $ripple_2lo [expr {2.0 * $lo}] -1.0]]] bb_i bb_q bbi_p
    set headroom {}
    foreach low [list $vce_i $vce_q] {
        lappend headroom [lmap time $times {
            expr {$time < 0.5 * $start ? 0.1 : $low + 0.1 + 0.1 * cos(2.0 * $pi * $lo * $time)}
        }]
    }
    table conv_[format %.0f [expr {$lo / 1e7}]] time $times [dict create \
        emf [tones $times 0.0 [list [list $emf $rf 0.3]]] \
        rfin [tones $times 0.0 [list [list $reflected $rf $reflected_phase] [list $leak $lo -0.6]]] \
        bb_i $bb_i bb_q $bb_q bbi_p $bbi_p vce_i [lindex $headroom 0] vce_q [lindex $headroom 1] \
        supply [tones $times $supply [list [list 1e-4 $lo 1.0]]]]
}

# Figures of the defaults: 9.539 mV of RF at rfin against 90 mV at baseband
set rf_at_input [expr {0.01 * hypot(1.0 + 0.1 * cos(120.0 * $pi / 180.0), 0.1 * sin(120.0 * $pi / 180.0))}]
set conv_expected [list cg_i_db [db20 [expr {0.09 / $rf_at_input}]] cg_q_db [db20 [expr {0.09 / $rf_at_input}]] \
    iq_gain_db 0.0 iq_phase_deg 0.0 lo_leak_dbm -70.0 s11_db -20.0 vce_min_v 0.45 supply_ma 0.5 \
    ripple_lo_mv 2.0 ripple_2lo_mv 0.5]

test conversion-run "a run with every figure known" -body {
    lnameas::conversion_run [conversion_table {}] $conv_lo $conv_if $conv_start $conv_end
} -match figures_near -result [list {*}$conv_expected 1e-6]

test conversion-run-names "a run gives exactly its ten figures" -body {
    lsort [dict keys [lnameas::conversion_run [conversion_table {}] $conv_lo $conv_if $conv_start $conv_end]]
} -result {cg_i_db cg_q_db iq_gain_db iq_phase_deg lo_leak_dbm ripple_2lo_mv ripple_lo_mv s11_db supply_ma vce_min_v}

test conversion-run-gains "Q at half the I amplitude reads 6.02 dB lower, and I over Q +6.02 dB" -body {
    lnameas::conversion_run [conversion_table {q 0.045}] $conv_lo $conv_if $conv_start $conv_end
} -match figures_near -result [list cg_i_db [db20 [expr {0.09 / $rf_at_input}]] \
    cg_q_db [db20 [expr {0.045 / $rf_at_input}]] iq_gain_db 6.0206 1e-4]

foreach {name error} {lead 1.5 lag -1.5} {
    test conversion-run-phase-$name "Q leading I by 90 + $error degrees" -body {
        dict get [lnameas::conversion_run [conversion_table [list error_deg $error]] $conv_lo $conv_if $conv_start $conv_end] iq_phase_deg
    } -match near -result [list $error 1e-6]
}

test conversion-run-swapped-iq "I and Q columns exchanged read 180 degrees off and the gain inverted" -body {
    lnameas::conversion_run [swap_iq [conversion_table {q 0.045 error_deg 1.5}]] $conv_lo $conv_if $conv_start $conv_end
} -match figures_near -result {iq_gain_db -6.0206 iq_phase_deg 178.5 1e-4}

test conversion-run-match "a reflection of 0.3 reads -10.46 dB, whatever its angle" -body {
    lnameas::conversion_run [conversion_table {gamma 0.3 gamma_deg -45.0}] $conv_lo $conv_if $conv_start $conv_end
} -match figures_near -result [list s11_db [db20 0.3] 1e-6]

test conversion-run-headroom-i "the lower headroom is taken from I as well as from Q" -body {
    dict get [lnameas::conversion_run [conversion_table {vce_i 0.41 vce_q 0.47}] $conv_lo $conv_if $conv_start $conv_end] vce_min_v
} -match near -result {0.41 1e-9}

test conversion-run-leak "a leak of 1 mV reads -50 dBm" -body {
    dict get [lnameas::conversion_run [conversion_table {leak 1e-3}] $conv_lo $conv_if $conv_start $conv_end] lo_leak_dbm
} -match near -result {-50.0 1e-6}

test conversion-run-ripple "ripple of 0.3 and 1.2 mV at LO and 2 LO, in that order" -body {
    set figures [lnameas::conversion_run [conversion_table {ripple_lo 0.3e-3 ripple_2lo 1.2e-3}] $conv_lo $conv_if $conv_start $conv_end]
    list ripple_lo_mv [dict get $figures ripple_lo_mv] ripple_2lo_mv [dict get $figures ripple_2lo_mv]
} -match figures_near -result {ripple_lo_mv 0.3 ripple_2lo_mv 1.2 1e-6}

test conversion-run-unsettled "a common mode moving twice the limit is refused" -body {
    refusal {lnameas::conversion_run [conversion_table [list moves [expr {2.0 * $settle_limit}]]] $conv_lo $conv_if $conv_start $conv_end}
} -match glob -result "LNAMEAS: the baseband common mode moves [format %.2f [expr {2e3 * $settle_limit}]] mV*"

# At 5.25 GHz with a 250 MHz IF, 4 ns hold 21 LO, 22 RF and 42 2 LO periods at 2 ps
test conversion-run-band "an LO at 5.25 GHz sampled every 2 ps" -body {
    lnameas::conversion_run [conversion_table {} 5.25e9 250e6 4.4e-9 2e-12 0.2e-9 4.2e-9] 5.25e9 250e6 0.2e-9 4.2e-9
} -match figures_near -result [list {*}$conv_expected 1e-5]

foreach column {emf rfin bb_i bb_q bbi_p vce_i vce_q supply} {
    test conversion-run-missing-$column "a run without $column is refused" -body {
        refusal {lnameas::conversion_run [without [conversion_table {}] $column] $conv_lo $conv_if $conv_start $conv_end}
    } -match glob -result "LNAMEAS: conv_10 has no column $column (it has *)"
}

test conversion-run-short "a run that stops inside the window is refused" -body {
    refusal {lnameas::conversion_run [cut [conversion_table {}] 150e-9] $conv_lo $conv_if $conv_start $conv_end}
} -match glob -result "LNAMEAS: 210e-9 lies outside the data*"

test conversion-run-window "a window of half an IF period is refused" -body {
    refusal {lnameas::conversion_run [conversion_table {}] $conv_lo $conv_if $conv_start 110e-9}
} -match glob -result "LNAMEAS: *holds 10.5000000 periods of 105 MHz, not a whole number"

test conversion-run-sparse "1 ns samples, five a cycle of 2 LO, are refused" -body {
    refusal {lnameas::conversion_run [conversion_table {} 100e6 5e6 220e-9 1e-9] $conv_lo $conv_if $conv_start $conv_end}
} -match glob -result "LNAMEAS: too few points*"

# Read back through the table reader
set conv_folder [file join $scratch conv]
file mkdir $conv_folder
write_table [file join $conv_folder conv_10] [conversion_table {}]

test conversion-run-file "the run read back from its file gives the same figures" -body {
    lnameas::conversion_run [lnameas::load $conv_folder conv_10] $conv_lo $conv_if $conv_start $conv_end
} -match figures_near -result [list {*}$conv_expected 1e-6]

test conversion-run-garbled "a garbled field in the file is refused" -body {
    file copy -force [file join $conv_folder conv_10] [file join $conv_folder conv_garbled]
    replace_line [file join $conv_folder conv_garbled] 300 " 5.96e-08  0.0.1  0.0  0.0  0.0  0.9  0.5  0.5  5e-4"
    refusal {lnameas::conversion_run [lnameas::load $conv_folder conv_garbled] $conv_lo $conv_if $conv_start $conv_end}
} -match glob -result "LNAMEAS: conv_garbled line 300 holds '0.0.1', which is not a finite number"

test conversion-run-torn "a file torn in its last row is refused" -body {
    file copy -force [file join $conv_folder conv_10] [file join $conv_folder conv_torn]
    replace_line [file join $conv_folder conv_torn] 1102 " 2.2e-07  0.0  0.0"
    refusal {lnameas::load $conv_folder conv_torn}
} -match glob -result "LNAMEAS: conv_torn line 1102 has 3 fields, its header has 9"

# Conversion figures
puts "testing the worst of the three LO frequencies"

proc run_figures {cg_i cg_q iq_gain iq_phase leak s11 vce supply ripple_lo ripple_2lo} {
    dict create cg_i_db $cg_i cg_q_db $cg_q iq_gain_db $iq_gain iq_phase_deg $iq_phase lo_leak_dbm $leak \
        s11_db $s11 vce_min_v $vce supply_ma $supply ripple_lo_mv $ripple_lo ripple_2lo_mv $ripple_2lo
}

# Lowest gain in Q at 5.17 GHz and in I at 5.33 GHz; highest leak and lowest headroom in the middle
set runs [list \
    5.17e9 [run_figures 19.5 19.1 0.4 -1.2 -72.0 -15.0 0.52 2.0 3.0 1.0] \
    5.25e9 [run_figures 20.0 20.1 -0.1 0.5 -68.0 -18.0 0.48 2.1 2.5 0.8] \
    5.33e9 [run_figures 18.7 19.0 -0.3 1.8 -70.0 -12.0 0.50 2.2 1.5 0.6]]

# The same runs with I and Q exchanged and in the other order
set mirrored {}
foreach {lo figures} $runs {
    set mirror [run_figures [dict get $figures cg_q_db] [dict get $figures cg_i_db] \
        [expr {-[dict get $figures iq_gain_db]}] [expr {-[dict get $figures iq_phase_deg]}] \
        {*}[lmap name {lo_leak_dbm s11_db vce_min_v supply_ma ripple_lo_mv ripple_2lo_mv} {dict get $figures $name}]]
    set mirrored [linsert $mirrored 0 $lo $mirror]
}

set conv_figures {cg_min_db 18.7 lo_leak_dbm -68.0 vce_min_v 0.48 iq_gain_db 0.4 iq_phase_deg 1.8
    cg_517_db 19.1 cg_525_db 20.0 cg_533_db 18.7
    s11_tran_517_db -15.0 s11_tran_525_db -18.0 s11_tran_533_db -12.0
    ripple_lo_517_mv 3.0 ripple_lo_525_mv 2.5 ripple_lo_533_mv 1.5
    ripple_2lo_517_mv 1.0 ripple_2lo_525_mv 0.8 ripple_2lo_533_mv 0.6
    power_517_mw 2.4 power_525_mw 2.52 power_533_mw 2.64 power_mw 2.52}

test conversion-figures "worst gain, leak, headroom and balance, and the power at 5.25 GHz" -body {
    lnameas::conversion_figures $runs 1.2
} -match figures_near -result [list {*}$conv_figures 1e-9]

test conversion-figures-mirrored "I and Q exchanged, in the other order" -body {
    lnameas::conversion_figures $mirrored 1.2
} -match figures_near -result [list {*}$conv_figures 1e-9]

test conversion-figures-names "exactly the figures of three runs" -body {
    lsort [dict keys [lnameas::conversion_figures $runs 1.2]]
} -result [lsort [dict keys $conv_figures]]

test conversion-figures-supply "the power follows the supply given" -body {
    dict get [lnameas::conversion_figures $runs 1.08] power_mw
} -match near -result {2.268 1e-9}

test conversion-figures-no-centre "runs without 5.25 GHz are refused" -body {
    refusal {lnameas::conversion_figures [lreplace $runs 2 3] 1.2}
} -result "LNAMEAS: no run at 5.25 GHz to take the power from"

test conversion-figures-empty "no runs are refused" -body {
    refusal {lnameas::conversion_figures {} 1.2}
} -match glob -result "LNAMEAS: no values to pick the lowest from"

# I/Q balance
puts "testing the I/Q balance of one run"

set iq_times [uniform_times 260e-9 0.5e-9]

proc iq_table {gain_db error_deg {moves 0.0}} {
    global iq_times
    set q [expr {0.1 * 10.0 ** (-$gain_db / 20.0)}]
    lassign [baseband $iq_times 10e6 0.1 $q $error_deg $moves 150e-9 250e-9] bb_i bb_q bbi_p
    table iq.dat time $iq_times [dict create emf [lrepeat [llength $iq_times] 0.0] \
        rfin [lrepeat [llength $iq_times] 0.0] bb_i $bb_i bb_q $bb_q bbi_p $bbi_p]
}

foreach gain {0.2 -0.2} {
    foreach error {1.5 -1.5} {
        test iq-figures-$gain-$error "I over Q by $gain dB, Q leading by 90 + $error degrees" -body {
            lnameas::iq_figures [iq_table $gain $error] 10e6 150e-9 250e-9
        } -match figures_near -result [list iq_gain_db [expr {abs($gain)}] iq_phase_deg [expr {abs($error)}] \
            iq_gain_signed_db $gain iq_phase_signed_deg $error 1e-6]
    }
}

test iq-figures-swapped "I and Q exchanged read 178.5 degrees and the gain inverted" -body {
    lnameas::iq_figures [swap_iq [iq_table 0.2 1.5]] 10e6 150e-9 250e-9
} -match figures_near -result {iq_gain_db 0.2 iq_phase_deg 178.5 iq_gain_signed_db -0.2 iq_phase_signed_deg 178.5 1e-6}

test iq-figures-unsettled "a common mode falling by 1.5 times the limit is refused" -body {
    refusal {lnameas::iq_figures [iq_table 0.0 0.0 [expr {-1.5 * $settle_limit}]] 10e6 150e-9 250e-9}
} -match glob -result "LNAMEAS: the baseband common mode moves [format %.2f [expr {-1.5e3 * $settle_limit}]] mV*"

test iq-figures-missing "a run without bb_q is refused" -body {
    refusal {lnameas::iq_figures [without [iq_table 0.0 0.0] bb_q] 10e6 150e-9 250e-9}
} -match glob -result "LNAMEAS: iq.dat has no column bb_q*"

test iq-figures-short "a run that stops at 200 ns is refused" -body {
    refusal {lnameas::iq_figures [cut [iq_table 0.0 0.0] 200e-9] 10e6 150e-9 250e-9}
} -match glob -result "LNAMEAS: * lies outside the data*"

test iq-figures-garbled "a garbled Q sample is refused" -body {
    set garbled [iq_table 0.0 0.0]
    dict set garbled columns bb_q [lreplace [dict get $garbled columns bb_q] 400 400 0.1.2]
    refusal {lnameas::iq_figures $garbled 10e6 150e-9 250e-9}
} -match glob -result "LNAMEAS: values value 400 is not a finite number ('0.1.2')"

test iq-figures-silent "a silent Q path is refused" -body {
    set silent [iq_table 0.0 0.0]
    dict set silent columns bb_q [lrepeat [llength $iq_times] 0.0]
    refusal {lnameas::iq_figures $silent 10e6 150e-9 250e-9}
} -match glob -result "LNAMEAS: the Q phasor is zero*"

# Intercept and compression
puts "testing the intercept and compression at a 50 MHz LO"

# The LO is scaled to 50 MHz, so the tones lie at 55, 57.5 and 75 MHz, and
# 0.5 ns samples hold 20 a cycle. Each level changes halfway between windows.
set large_times [uniform_times 1030e-9 0.5e-9]
set weak_window {20e-9 420e-9}
set strong_window {440e-9 840e-9}
set sweep_windows {{860e-9 900e-9} {920e-9 960e-9} {980e-9 1020e-9}}

proc emf_of {dbm} {
    expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}
}

# Two tones through the cubic a1 x - a3 x^3 into a matched load, then one tone
# with the gain given at each level
proc large_table {weak strong sweep_gains {second_db 0.0} {lo 50e6}} {
    global large_times pi
    set a1 10.0
    set a3 333.0
    set second [expr {10.0 ** ($second_db / 20.0)}]
    set emf {}
    set bb_i {}
    foreach time $large_times {
        if {$time < 850e-9} {
            set amplitude [expr {$time < 430e-9 ? $weak : $strong}]
            set first_tone [expr {cos(2.0 * $pi * 5e6 * $time + 0.4)}]
            set second_tone [expr {$second * cos(2.0 * $pi * 7.5e6 * $time - 1.1)}]
            lappend emf [expr {$amplitude * (cos(2.0 * $pi * ($lo + 5e6) * $time + 0.4) \
                + $second * cos(2.0 * $pi * ($lo + 7.5e6) * $time - 1.1))}]
            set x [expr {$amplitude * ($first_tone + $second_tone)}]
            lappend bb_i [expr {0.5 * ($a1 * $x - $a3 * $x ** 3)}]
        } else {
            set index [expr {$time < 910e-9 ? 0 : ($time < 970e-9 ? 1 : 2)}]
            set amplitude [emf_of [lindex {-30 -20 -12} $index]]
            lappend emf [expr {$amplitude * cos(2.0 * $pi * ($lo + 25e6) * $time + 0.9)}]
            lappend bb_i [expr {[lindex $sweep_gains $index] * $amplitude * cos(2.0 * $pi * 25e6 * $time - 0.2)}]
        }
    }
    table large.dat time $large_times [dict create emf $emf bb_i $bb_i]
}

proc large_figures {table} {
    global weak_window strong_window sweep_windows
    lnameas::mixer_large_figures $table 50e6 $weak_window $strong_window $sweep_windows {-30 -20 -12}
}

# Fundamental and product of the cubic at two tones of A each give the intercept
proc cubic_intercept {amplitude} {
    set pin [lnameas::available_dbm [list $amplitude 0.0]]
    expr {$pin + 10.0 * log10((10.0 - 2.25 * 333.0 * $amplitude ** 2) / (0.75 * 333.0 * $amplitude ** 2))}
}

# Keep a refusal as the figures, so that each test below reports it
catch {large_figures [large_table 0.01 0.02 {10.0 9.8 8.0}]} large

# Drops of 0.1755 and 1.9382 dB at -20 and -12 dBm cross 1 dB at -16.26 dBm
set drop_20 [expr {-[db20 0.98]}]
set drop_12 [expr {-[db20 0.8]}]
set p1db [expr {-20.0 + 8.0 * (1.0 - $drop_20) / ($drop_12 - $drop_20)}]

test large-intercept "the intercept of the cubic at -36 and -30 dBm a tone" -body {
    set large
} -match figures_near -result [list iip3_dbm [cubic_intercept 0.02] iip3_low_dbm [cubic_intercept 0.02] \
    iip3_high_dbm [cubic_intercept 0.02] 0.01]

test large-slopes "the tones rise 1 dB/dB and the products 3 dB/dB" -body {
    set large
} -match figures_near -result {fundamental_slope_low 1.0 fundamental_slope_high 1.0 intermod_slope_low 3.0 intermod_slope_high 3.0 0.1}

test large-compression "drops of 0.18 and 1.94 dB give -16.26 dBm" -body {
    set large
} -match figures_near -result [list p1db_dbm $p1db p1db_lower_bound 0 drop_30_db 0.0 drop_20_db $drop_20 drop_12_db $drop_12 1e-6]

test large-names "exactly the figures of two levels and a three-level sweep" -body {
    lsort [dict keys $large]
} -result [lsort {iip3_dbm iip3_low_dbm iip3_high_dbm fundamental_slope_low fundamental_slope_high
    intermod_slope_low intermod_slope_high p1db_dbm p1db_lower_bound drop_30_db drop_20_db drop_12_db}]

test large-lower-levels "tones 6 dB lower give the intercept of the lower pair" -body {
    dict get [large_figures [large_table 0.005 0.01 {10.0 9.8 8.0}]] iip3_dbm
} -match near -result [list [cubic_intercept 0.01] 0.01]

test large-lower-bound "drops under 1 dB give the highest level as a lower bound" -body {
    large_figures [large_table 0.01 0.02 {10.0 9.9 9.5}]
} -match figures_near -result [list p1db_dbm -12.0 p1db_lower_bound 1 drop_12_db [expr {-[db20 0.95]}] 1e-6]

foreach {name second} {low -0.1 high 0.1} {
    test large-unequal-$name "a second tone $second dB off the first is refused" -body {
        refusal {large_figures [large_table 0.01 0.02 {10.0 9.8 8.0} $second]}
    } -match glob -result "LNAMEAS: the two tones differ in level at 20* ns"
}

foreach column {emf bb_i} {
    test large-missing-$column "a run without $column is refused" -body {
        refusal {large_figures [without [large_table 0.01 0.02 {10.0 9.8 8.0}] $column]}
    } -match glob -result "LNAMEAS: large.dat has no column $column*"
}

test large-short "a run that stops inside the sweep is refused" -body {
    refusal {large_figures [cut [large_table 0.01 0.02 {10.0 9.8 8.0}] 990e-9]}
} -match glob -result "LNAMEAS: the window from 980e-9 to 1020e-9 s lies outside the data*"

# Noise figure
puts "testing the DSB noise figure from held states and a transient"

set noise_lo 100e6
set noise_times [uniform_times 220e-9 0.25e-9]

# The gate difference is a triangle of 1 V, so it spends exactly the fraction
# w of the cycle within w of zero
proc noise_transient {gain {moves 0.0} {vce_i 0.55} {vce_q 0.6}} {
    global noise_times noise_lo pi
    set emf [tones $noise_times 0.0 [list [list 0.02 [expr {$noise_lo + 5e6}] 0.3]]]
    lassign [baseband $noise_times 5e6 [expr {0.02 * $gain}] 0.0 0.0 $moves 10e-9 210e-9] bb_i bb_q bbi_p
    set difference [lmap time $noise_times {
        set cycle [expr {$time * $noise_lo - floor($time * $noise_lo)}]
        expr {$cycle < 0.5 ? 4.0 * $cycle - 1.0 : 3.0 - 4.0 * $cycle}
    }]
    set headroom {}
    foreach low [list $vce_i $vce_q] {
        lappend headroom [lmap time $noise_times {expr {$low + 0.1 + 0.1 * cos(2.0 * $pi * $noise_lo * $time)}}]
    }
    table noise_tran.dat time $noise_times [dict create emf $emf bb_i $bb_i bbi_p $bbi_p \
        gate_p [lmap value $difference {expr {1.2 + 0.5 * $value}}] \
        gate_n [lmap value $difference {expr {1.2 - 0.5 * $value}}] \
        vce_i [lindex $headroom 0] vce_q [lindex $headroom 1]]
}

# The split reaches its end value at 0.4 V, so a tenth of the current is left
# at 0.32 V, and the sweep runs on to the gate swing of 1 V as the bench's does
set split_differences [lmap index [lsearch -all [lrepeat 21 x] x] {expr {$index * 0.05}}]
set split [table noise_split.dat v-sweep $split_differences \
    [dict create bb_i [lmap difference $split_differences {expr {2e-3 * min($difference / 0.4, 1.0)}}]]]

proc noise_table {name frequency inoise onoise} {
    table $name frequency [list $frequency] [dict create inoise_spectrum [list $inoise] onoise_spectrum [list $onoise]]
}

set plus [noise_table noise_plus.dat 5.255e9 1.0e-9 3e-8]
set minus [noise_table noise_minus.dat 5.255e9 1.4e-9 3e-8]
set crossing [noise_table noise_crossing.dat 5e6 1e-9 60e-9]
set off [noise_table noise_off.dat 5e6 1e-9 25e-9]

proc expected_nf {gain on_squared crossing_noise off_noise fraction} {
    set source [expr {4.0 * 1.380649e-23 * 290.0 * 50.0}]
    set converted [expr {2.0 * $gain ** 2}]
    expr {10.0 * log10(($converted * ($on_squared + $source) + $fraction * $crossing_noise ** 2 \
        + (1.0 - $fraction) * $off_noise ** 2) / ($converted * $source))}
}

set on_squared [expr {0.5 * (1.0e-9 ** 2 + 1.4e-9 ** 2)}]
set source_squared [expr {4.0 * 1.380649e-23 * 290.0 * 50.0}]

test noise-figures "gain 10, 1.0 and 1.4 nV held on, 60 and 25 nV, a crossing of 0.32" -body {
    lnameas::mixer_noise_figures [noise_transient 10.0] $split $plus $minus $crossing $off $noise_lo 5e6 10e-9 210e-9
} -match figures_near -result [list nf_dsb_db [expected_nf 10.0 $on_squared 60e-9 25e-9 0.32] \
    nf_rf_on_db [expr {10.0 * log10(($on_squared + $source_squared) / $source_squared)}] \
    gain_emf_db 20.0 crossing_width_v 0.32 crossing_fraction 0.32 noise_crossing_nv 60.0 noise_off_nv 25.0 \
    vce_min_v 0.55 1e-6]

test noise-figures-names "exactly the eight figures" -body {
    lsort [dict keys [lnameas::mixer_noise_figures [noise_transient 10.0] $split $plus $minus $crossing $off $noise_lo 5e6 10e-9 210e-9]]
} -result [lsort {nf_dsb_db nf_rf_on_db gain_emf_db crossing_width_v crossing_fraction noise_crossing_nv noise_off_nv vce_min_v}]

test noise-figures-gain "half the gain quadruples the baseband's share" -body {
    dict get [lnameas::mixer_noise_figures [noise_transient 5.0] $split $plus $minus $crossing $off $noise_lo 5e6 10e-9 210e-9] nf_dsb_db
} -match near -result [list [expected_nf 5.0 $on_squared 60e-9 25e-9 0.32] 1e-6]

test noise-figures-states "the crossing and off noises given the other way round weigh differently" -body {
    dict get [lnameas::mixer_noise_figures [noise_transient 10.0] $split $plus $minus $off $crossing $noise_lo 5e6 10e-9 210e-9] nf_dsb_db
} -match near -result [list [expected_nf 10.0 $on_squared 25e-9 60e-9 0.32] 1e-6]

test noise-figures-headroom "the lower headroom is taken from Q as well as from I" -body {
    dict get [lnameas::mixer_noise_figures [noise_transient 10.0 0.0 0.62 0.44] $split $plus $minus $crossing $off $noise_lo 5e6 10e-9 210e-9] vce_min_v
} -match near -result {0.44 1e-9}

test noise-figures-unsettled "a common mode moving 1.2 times the limit is refused" -body {
    refusal {lnameas::mixer_noise_figures [noise_transient 10.0 [expr {1.2 * $settle_limit}]] $split $plus $minus $crossing $off $noise_lo 5e6 10e-9 210e-9}
} -match glob -result "LNAMEAS: the baseband common mode moves [format %.2f [expr {1.2e3 * $settle_limit}]] mV*"

foreach column {emf bb_i bbi_p gate_p gate_n vce_i vce_q} {
    test noise-figures-missing-$column "a transient without $column is refused" -body {
        refusal {lnameas::mixer_noise_figures [without [noise_transient 10.0] $column] $split $plus $minus $crossing $off $noise_lo 5e6 10e-9 210e-9}
    } -match glob -result "LNAMEAS: noise_tran.dat has no column $column*"
}

test noise-figures-missing-inoise "a held state without inoise_spectrum is refused" -body {
    refusal {lnameas::mixer_noise_figures [noise_transient 10.0] $split [without $plus inoise_spectrum] $minus $crossing $off $noise_lo 5e6 10e-9 210e-9}
} -match glob -result "LNAMEAS: noise_plus.dat has no column inoise_spectrum*"

test noise-figures-missing-onoise "an off state without onoise_spectrum is refused" -body {
    refusal {lnameas::mixer_noise_figures [noise_transient 10.0] $split $plus $minus $crossing [without $off onoise_spectrum] $noise_lo 5e6 10e-9 210e-9}
} -match glob -result "LNAMEAS: noise_off.dat has no column onoise_spectrum*"

# An aborted DC sweep leaves a short table, and the split normalised to its last point reads narrow
foreach stop {0.3 0.9} {
    test noise-figures-short-split-$stop "a split sweep that stops at $stop V of the 1 V swing is refused" -body {
        refusal {lnameas::mixer_noise_figures [noise_transient 10.0] [cut $split [expr {$stop + 1e-9}]] $plus $minus $crossing $off $noise_lo 5e6 10e-9 210e-9}
    } -match glob -result "LNAMEAS: the split sweep stops at $stop V, short of the gate swing of 1 V"
}

test noise-figures-split-step "a split sweep that ends within a step of the swing is taken" -body {
    set shorter [cut $split 0.96]
    dict set shorter scale [lreplace [dict get $shorter scale] end end 0.96]
    dict get [lnameas::mixer_noise_figures [noise_transient 10.0] $shorter $plus $minus $crossing $off $noise_lo 5e6 10e-9 210e-9] crossing_width_v
} -match near -result {0.32 1e-9}

test noise-figures-short "a transient that stops at 150 ns is refused" -body {
    refusal {lnameas::mixer_noise_figures [cut [noise_transient 10.0] 150e-9] $split $plus $minus $crossing $off $noise_lo 5e6 10e-9 210e-9}
} -match glob -result "LNAMEAS: * outside the data*"

test noise-figures-garbled-gate "a garbled gate sample is refused" -body {
    set garbled [noise_transient 10.0]
    dict set garbled columns gate_n [lreplace [dict get $garbled columns gate_n] 100 100 high]
    refusal {lnameas::mixer_noise_figures $garbled $split $plus $minus $crossing $off $noise_lo 5e6 10e-9 210e-9}
} -match glob -result "LNAMEAS: gate_minus value 100 is not a finite number ('high')"

# Device peaks
puts "testing the peaks over phases of a run"

set power_times [uniform_times 360e-9 1e-9]
set power_phases {start 0 10e-9 tones 150e-9 300e-9 stop 300e-9 360e-9 whole 0 360e-9}

# Spikes given as {time value} on a flat level
proc spiked {level spikes} {
    global power_times
    lmap time $power_times {
        set value $level
        foreach {at peak} $spikes {
            if {abs($time - $at) < 1e-13} {
                set value $peak
            }
        }
        set value
    }
}

# The first vce column peaks at the start and the stop, the second in the tones
# with a negative swing and before them, and a mos column beside them is higher still
proc power_table {order} {
    global power_times
    set columns [dict create \
        vce_cb_i [spiked 1.0 {5e-9 1.5 330e-9 1.4}] \
        vce_cb_q [spiked 0.8 {140e-9 2.0 200e-9 -1.7}] \
        mos_ip_gs [spiked 0.5 {200e-9 3.0}]]
    set ordered [dict create]
    foreach name $order {
        dict set ordered $name [dict get $columns $name]
    }
    table power_vce.dat time $power_times $ordered
}

proc peaks_text {peaks} {
    dict map {phase peak} $peaks {format "%.3f %s" {*}$peak}
}

set power_expected {start {1.500 vce_cb_i} tones {1.700 vce_cb_q} stop {1.400 vce_cb_i} whole {2.000 vce_cb_q}}

test peaks-phases "the largest magnitude of the matching columns in each phase" -body {
    peaks_text [lnameas::phase_peaks [power_table {vce_cb_i vce_cb_q mos_ip_gs}] vce_* $power_phases]
} -result $power_expected

test peaks-order "the columns in the other order" -body {
    peaks_text [lnameas::phase_peaks [power_table {mos_ip_gs vce_cb_q vce_cb_i}] vce_* $power_phases]
} -result $power_expected

test peaks-mos "the mos columns alone" -body {
    peaks_text [lnameas::phase_peaks [power_table {vce_cb_i vce_cb_q mos_ip_gs}] mos_* $power_phases]
} -result {start {0.500 mos_ip_gs} tones {3.000 mos_ip_gs} stop {0.500 mos_ip_gs} whole {3.000 mos_ip_gs}}

test peaks-no-column "a pattern that matches no column is refused" -body {
    refusal {lnameas::phase_peaks [power_table {vce_cb_i vce_cb_q}] mos_* $power_phases}
} -result "LNAMEAS: power_vce.dat has no column matching mos_*"

test peaks-short "a run that stops inside the last phase is refused" -body {
    refusal {lnameas::phase_peaks [cut [power_table {vce_cb_i vce_cb_q}] 330e-9] vce_* $power_phases}
} -match glob -result "LNAMEAS: the window from 300e-9 to 360e-9 s lies outside the data*"

test peaks-empty-phase "a phase between two samples is refused" -body {
    refusal {lnameas::phase_peaks [power_table {vce_cb_i vce_cb_q}] vce_* {gap 100.2e-9 100.7e-9}}
} -match glob -result "LNAMEAS: no sample lies between*"

# Idle current
puts "testing the idle current"

set off_times [uniform_times 2e-6 10e-9]

proc off_table {from to} {
    global off_times
    table off.dat time $off_times [dict create supply [lmap time $off_times {expr {$from + ($to - $from) * $time / 2e-6}}]]
}

# A linear current has the mean of its second half at three quarters of the run
test off-steady "a steady 0.5 uA" -body {
    lnameas::idle_current_figures [off_table 0.5e-6 0.5e-6]
} -match figures_near -result {off_ua 0.5 1e-9}

test off-drift "a drift of 4 % over the run reads the second half's mean" -body {
    lnameas::idle_current_figures [off_table 0.5e-6 0.52e-6]
} -match figures_near -result {off_ua 0.515 1e-9}

test off-drift-falling "a fall of 4 % over the run" -body {
    lnameas::idle_current_figures [off_table 0.52e-6 0.5e-6]
} -match figures_near -result {off_ua 0.505 1e-9}

foreach {name from to early late} {
    rising 0.4e-6 0.6e-6 0.475 0.55
    falling 0.6e-6 0.4e-6 0.525 0.45
} {
    test off-moving-$name "a current $name by half over the run is refused" -body {
        refusal {lnameas::idle_current_figures [off_table $from $to]}
    } -result "LNAMEAS: the idle current still moves: $early uA, then $late uA"
}

test off-missing "a run without supply is refused" -body {
    refusal {lnameas::idle_current_figures [without [off_table 0.5e-6 0.5e-6] supply]}
} -match glob -result "LNAMEAS: off.dat has no column supply*"

test off-scale "a table over frequency is refused" -body {
    set sweep [off_table 0.5e-6 0.5e-6]
    dict set sweep scale_name frequency
    refusal {lnameas::idle_current_figures $sweep}
} -result "LNAMEAS: off.dat has frequency as its scale, not time"

# Match and baseband bandwidth
puts "testing the match over held states and the baseband bandwidth"

set match_frequencies [lmap index [lsearch -all [lrepeat 21 x] x] {expr {5.15e9 + $index * 10e6}}]

# A reflection whose magnitude peaks at the given frequency, its angle turning
proc reflection {name peak at} {
    global match_frequencies
    table $name frequency $match_frequencies [dict create gamma [lmap frequency $match_frequencies {
        polar [expr {$peak - 0.2 * abs($frequency - $at) / 1e9}] [expr {($frequency - 5.15e9) / 1e6}]
    }]] gamma
}

set bb_frequencies [lmap index [lsearch -all [lrepeat 61 x] x] {expr {1e6 * 10.0 ** ($index / 20.0)}}]

proc baseband_response {pole} {
    global bb_frequencies
    table sp_baseband frequency $bb_frequencies [dict create zbb [lmap frequency $bb_frequencies {
        set ratio [expr {$frequency / $pole}]
        list [expr {20e3 / (1.0 + $ratio ** 2)}] [expr {-20e3 * $ratio / (1.0 + $ratio ** 2)}]
    }]] zbb
}

proc match_states {plus minus crossing {order {plus minus crossing}}} {
    set states [dict create plus [reflection sp_plus $plus 5.2e9] minus [reflection sp_minus $minus 5.35e9] \
        crossing [reflection sp_crossing $crossing 5.15e9]]
    concat {*}[lmap state $order {list $state [dict get $states $state]}]
}

# A 30 MHz pole is 3 dB down at 29.93 MHz, read 16 kHz low from 20 points a decade
test sp-figures "the minus side worst, and a 30 MHz pole" -body {
    lnameas::mixer_sp_figures [match_states 0.1 0.2 0.05] [baseband_response 30e6]
} -match figures_near -result [list s11_plus_db [db20 0.1] s11_minus_db [db20 0.2] s11_crossing_db [db20 0.05] \
    s11_max_db [db20 0.2] bb_bw_mhz 29.9289 0.03]

test sp-figures-order "the crossing worst, the states in the other order" -body {
    lnameas::mixer_sp_figures [match_states 0.1 0.05 0.3 {crossing minus plus}] [baseband_response 60e6]
} -match figures_near -result [list s11_plus_db [db20 0.1] s11_minus_db [db20 0.05] s11_crossing_db [db20 0.3] \
    s11_max_db [db20 0.3] bb_bw_mhz 59.8578 0.1]

test sp-figures-names "exactly the figures of three states" -body {
    lsort [dict keys [lnameas::mixer_sp_figures [match_states 0.1 0.2 0.05] [baseband_response 30e6]]]
} -result {bb_bw_mhz s11_crossing_db s11_max_db s11_minus_db s11_plus_db}

test sp-figures-real "a reflection stored as real is refused" -body {
    set states [match_states 0.1 0.2 0.05]
    set minus [dict get $states minus]
    dict set minus kinds gamma real
    dict set states minus $minus
    refusal {lnameas::mixer_sp_figures $states [baseband_response 30e6]}
} -result "LNAMEAS: sp_minus holds gamma as real, a complex column is needed"

test sp-figures-missing "a baseband run without zbb is refused" -body {
    refusal {lnameas::mixer_sp_figures [match_states 0.1 0.2 0.05] [without [baseband_response 30e6] zbb]}
} -match glob -result "LNAMEAS: sp_baseband has no column zbb*"

test sp-figures-short "a baseband sweep that stops above the pole but short of 3 dB is refused" -body {
    refusal {lnameas::mixer_sp_figures [match_states 0.1 0.2 0.05] [cut [baseband_response 30e6] 25e6]}
} -match glob -result "LNAMEAS: the response never falls 3 dB*"

test sp-figures-file "the tables read back from their files give the same figures" -body {
    set folder [file join $scratch sp]
    file mkdir $folder
    set states {}
    foreach {state table} [match_states 0.1 0.2 0.05] {
        write_table [file join $folder sp_$state] $table
        lappend states $state [lnameas::load $folder sp_$state]
    }
    write_table [file join $folder sp_baseband] [baseband_response 30e6]
    lnameas::mixer_sp_figures $states [lnameas::load $folder sp_baseband]
} -match figures_near -result [list s11_max_db [db20 0.2] bb_bw_mhz 29.9289 0.03]

# Phase margin
puts "testing the phase margin of a broken loop"

# Points given as {frequency dB degrees}
proc loop_points {points} {
    list [lmap {frequency level degrees} $points {set frequency}] \
        [lmap {frequency level degrees} $points {polar [expr {10.0 ** ($level / 20.0)}] $degrees}]
}

proc margin {points} {
    lnameas::phase_margin_deg {*}[loop_points $points]
}

# 6 dB then -6 dB put the crossing halfway, at -90 degrees
test margin-straight "a crossing between 2 and 3 MHz at -90 degrees" -body {
    margin {1e6 20.0 -10.0 2e6 6.0 -70.0 3e6 -6.0 -110.0 4e6 -12.0 -150.0}
} -match figures_near -result {unity_mhz 2.5 phase_margin_deg 90.0 dc_gain_db 20.0 1e-9}

# 3 dB then -9 dB put it a quarter of the way, at -170 degrees
test margin-wrapped "a phase passing -180 degrees before the crossing is unwrapped" -body {
    margin {1e6 20.0 -10.0 2e6 12.0 -100.0 3e6 3.0 -160.0 4e6 -9.0 160.0 5e6 -15.0 100.0}
} -match figures_near -result {unity_mhz 3.25 phase_margin_deg 10.0 dc_gain_db 20.0 1e-9}

test margin-negative "a crossing past -180 degrees reads a negative margin" -body {
    margin {1e6 20.0 -10.0 2e6 12.0 -100.0 3e6 6.0 -160.0 4e6 -2.0 160.0 5e6 -15.0 100.0}
} -match figures_near -result {unity_mhz 3.75 phase_margin_deg -10.0 1e-9}

test margin-first "only the first crossing counts" -body {
    margin {1e6 20.0 -10.0 2e6 6.0 -70.0 3e6 -6.0 -110.0 4e6 2.0 -150.0 5e6 -6.0 -170.0}
} -match figures_near -result {unity_mhz 2.5 phase_margin_deg 90.0 1e-9}

test margin-on-point "a crossing on a point gives that point" -body {
    margin {1e6 20.0 -10.0 2e6 0.0 -120.0 3e6 -6.0 -150.0}
} -match figures_near -result {unity_mhz 2.0 phase_margin_deg 60.0 1e-9}

# Two poles at 10 kHz and 10 MHz behind 60 dB, on the bench's 40 points a decade
# from 10 kHz, so the first point lies 3 dB under the DC gain
proc two_pole_loop {gain} {
    set frequencies [lmap index [lsearch -all [lrepeat 201 x] x] {expr {1e4 * 10.0 ** ($index / 40.0)}}]
    set loop [lmap frequency $frequencies {
        set first [list 1.0 [expr {$frequency / 1e4}]]
        set second [list 1.0 [expr {$frequency / 1e7}]]
        lnameas::cdiv [list $gain 0.0] [lnameas::cmul $first $second]
    }]
    list $frequencies $loop
}

# Solve |L| = 1 for the two-pole loop by bisection on log frequency
proc two_pole_crossing {gain} {
    set low 4.0
    set high 9.0
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set frequency [expr {10.0 ** $middle}]
        set magnitude [expr {$gain / sqrt((1.0 + ($frequency / 1e4) ** 2) * (1.0 + ($frequency / 1e7) ** 2))}]
        if {$magnitude > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set frequency [expr {10.0 ** $low}]
    list [expr {$frequency / 1e6}] [expr {180.0 - atan($frequency / 1e4) * 180.0 / acos(-1.0) - atan($frequency / 1e7) * 180.0 / acos(-1.0)}]
}

lassign [two_pole_crossing 1000.0] two_pole_unity two_pole_margin

test margin-two-poles "two poles at 10 kHz and 10 MHz behind 60 dB" -body {
    lnameas::phase_margin_deg {*}[two_pole_loop 1000.0]
} -match figures_near -result [list unity_mhz $two_pole_unity phase_margin_deg $two_pole_margin dc_gain_db [expr {60.0 - 10.0 * log10(2.0)}] 0.02]

test margin-positive-feedback "a loop of the other sign is refused" -body {
    lassign [two_pole_loop 1000.0] frequencies loop
    refusal {lnameas::phase_margin_deg $frequencies [lmap value $loop {lnameas::cmul $value {-1.0 0.0}}]}
} -match glob -result "LNAMEAS: the loop gain starts at a phase of 134.9 degrees, so the loop feeds back positively*"

test margin-late-start "a sweep that starts 100 degrees into the lag is refused" -body {
    refusal {margin {1e6 20.0 -100.0 2e6 6.0 -160.0 3e6 -6.0 -170.0}}
} -result "LNAMEAS: the loop gain starts at a phase of -100.0 degrees, so the loop feeds back positively or the sweep starts above its poles"

foreach {name description points pattern} {
    below "a loop that starts below unity" {1e6 -1.0 -10.0 2e6 -6.0 -70.0} "the loop gain starts at -1.00 dB, below unity"
    never "a loop that never crosses unity" {1e6 20.0 -10.0 2e6 6.0 -70.0 3e6 0.5 -110.0} "the loop gain never falls to unity within the sweep"
} {
    test margin-$name "$description is refused" -body {
        refusal {margin $points}
    } -result "LNAMEAS: $pattern"
}

test margin-file "a loop read back from its file" -body {
    set folder [file join $scratch servo]
    file mkdir $folder
    lassign [two_pole_loop 1000.0] frequencies loop
    write_table [file join $folder servo_loop_i] [table servo_loop_i frequency $frequencies [dict create loop $loop] loop]
    set table [lnameas::load $folder servo_loop_i]
    lnameas::phase_margin_deg [lnameas::scale $table frequency] [lnameas::complex_column $table loop]
} -match figures_near -result [list unity_mhz $two_pole_unity phase_margin_deg $two_pole_margin 0.02]

# Start-up
puts "testing the servo start-up"

set startup_times [uniform_times 3e-6 2e-9]

# The supply ramps for 1 us, and each drop overshoots by half until 2 us, then
# sits at its error from the target
proc startup_table {target error_i error_q} {
    global startup_times
    set columns [dict create]
    foreach name {drop_i drop_q} error [list $error_i $error_q] {
        dict set columns $name [lmap time $startup_times {
            set reference [expr {$target * min($time / 1e-6, 1.0)}]
            expr {$time < 2e-6 ? 1.5 * $reference : $reference * (1.0 + $error)}
        }]
    }
    dict set columns target [lmap time $startup_times {expr {$target * min($time / 1e-6, 1.0)}}]
    table servo_startup time $startup_times $columns
}

foreach {name error_i error_q worst} {
    q-worse -0.02 0.035 3.5
    i-worse 0.035 -0.02 3.5
    i-below -0.035 0.02 3.5
} {
    test startup-$name "errors of [expr {100 * $error_i}] and [expr {100 * $error_q}] %" -body {
        lnameas::startup_figures [startup_table 0.26 $error_i $error_q]
    } -match figures_near -result [list startup_error_pct $worst startup_error_i_pct [expr {100 * $error_i}] \
        startup_error_q_pct [expr {100 * $error_q}] 1e-6]
}

test startup-names "exactly the three figures" -body {
    lsort [dict keys [lnameas::startup_figures [startup_table 0.26 0.01 0.01]]]
} -result {startup_error_i_pct startup_error_pct startup_error_q_pct}

foreach {name target} {dead 0.0 weak 0.04} {
    test startup-$name "a reference drop of $target V is refused" -body {
        refusal {lnameas::startup_figures [startup_table $target 0.0 0.0]}
    } -match glob -result "LNAMEAS: the reference drop is [format %.4f $target] V at the end of the ramp, so the reference did not start"
}

foreach column {drop_i drop_q target} {
    test startup-missing-$column "a start-up without $column is refused" -body {
        refusal {lnameas::startup_figures [without [startup_table 0.26 0.0 0.0] $column]}
    } -match glob -result "LNAMEAS: servo_startup has no column $column*"
}

test startup-short "a start-up shorter than its 0.2 us window is refused" -body {
    refusal {lnameas::startup_figures [cut [startup_table 0.26 0.0 0.0] 0.1e-6]}
} -match glob -result "LNAMEAS: * lies outside the data*"

test startup-garbled "a garbled file is refused" -body {
    set folder [file join $scratch startup]
    file mkdir $folder
    write_table [file join $folder servo_startup] [startup_table 0.26 0.0 0.0]
    replace_line [file join $folder servo_startup] 1400 " 2.796e-06  0.26  0.26  --"
    refusal {lnameas::startup_figures [lnameas::load $folder servo_startup]}
} -result "LNAMEAS: servo_startup line 1400 holds '--', which is not a finite number"

file delete -force $scratch
cleanupTests
