# Transient measurement tests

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

# Draw steps between half and one and a half times the mean step, from a fixed seed.
proc uneven_times {stop step seed} {
    expr {srand($seed)}
    set count [expr {int(2.0 * $stop / $step) + 2}]
    set times {}
    set time 0.0
    for {set index 0} {$index < $count && $time <= $stop} {incr index} {
        lappend times $time
        set time [expr {$time + $step * (0.5 + rand())}]
    }
    return $times
}

set pi [expr {acos(-1.0)}]
set f0 5.25e9
set omega [expr {2.0 * $pi * $f0}]

# Windows over whole cycles
puts "testing the whole-cycle window"

test window-count "the window holds the largest whole number of cycles" -body {
    lassign [lnameas::window {0.0 4e-9 10e-9} 1e-9 [expr {1.0 / $f0}]] start end
    list $start [expr {round(($end - $start) * $f0 * 1e6) / 1e6}]
} -result {1e-9 47.0}

test window-before "a window that starts before the data fails" -body {
    lnameas::window {1e-9 2e-9 10e-9} 0.5e-9 [expr {1.0 / $f0}]
} -returnCodes error -match glob -result "*outside the data*"

test window-after "a window that starts after the data fails" -body {
    lnameas::window {0.0 10e-9} 11e-9 [expr {1.0 / $f0}]
} -returnCodes error -match glob -result "*outside the data*"

test window-short "less than one cycle after the start fails" -body {
    lnameas::window {0.0 10e-9} 9.9e-9 [expr {1.0 / $f0}]
} -returnCodes error -match glob -result "*less than one period*"

# Trapezoid rule and mean
puts "testing the trapezoid mean on uneven samples"

set times [uneven_times 3e-9 1e-12 11]

test trapezoid-line "the trapezoid rule is exact on a straight line" -body {
    set values [lmap time $times {expr {3.0 + 2e9 * $time}}]
    lnameas::mean $times $values 0.37e-9 2.71e-9
} -match near -result [list [expr {3.0 + 2e9 * (0.37e-9 + 2.71e-9) / 2.0}] 1e-9]

test mean-sine "the mean of an offset sine over a window of no whole cycles" -body {
    set values [lmap time $times {expr {1.0 + 0.5 * sin($omega * $time)}}]
    lnameas::mean $times $values 0.37e-9 2.71e-9
} -match near -result [list [expr {1.0 + 0.5 * (cos($omega * 0.37e-9) - cos($omega * 2.71e-9)) / ($omega * (2.71e-9 - 0.37e-9))}] 1e-5]

# Single-bin DFT
puts "testing the single-bin DFT on a tone of known amplitude and phase"

test dft-tone "a cosine of amplitude 0.3 and phase 0.7 rad" -body {
    set values [lmap time $times {expr {0.3 * cos($omega * $time + 0.7) + 0.05 * cos(3.0 * $omega * $time)}}]
    lassign [lnameas::window $times 0.2e-9 [expr {1.0 / $f0}]] start end
    lassign [lnameas::dft $times $values $f0 $start $end] re im
    format "%.4f %.4f" [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]
} -result "0.3000 0.7000"

test dft-sparse "fewer than 20 samples a cycle fails" -body {
    set sparse [uneven_times 3e-9 20e-12 11]
    set values [lmap time $sparse {expr {sin($omega * $time)}}]
    lnameas::dft $sparse $values $f0 0.2e-9 [expr {0.2e-9 + 10.0 / $f0}]
} -returnCodes error -match glob -result "*too few points*"

# Compression of a synthetic cubic
puts "testing the compression measurement on y = a1 x - a3 x^3"

# The fundamental of a1 x - a3 x^3 for x = A sin is a1 A - (3/4) a3 A^3.
# A factor of 2 in a3 moves the gain by 0.47 dB and a swapped sign by 0.87 dB.
set amplitude 0.0502
set a1 10.0
set a3 266.0
set gain_tolerance 0.005
proc cubic_gain_db {a1 a3 amplitude} {
    expr {20.0 * log10($a1 - 0.75 * $a3 * $amplitude ** 2)}
}

foreach {seed step} {3 1e-12 5 1.9e-12} {
    set times [uneven_times 3.2e-9 $step $seed]
    set emf [lmap time $times {expr {$amplitude * sin($omega * $time + 0.3)}}]
    set output [lmap x $emf {expr {0.5 * ($a1 * $x - $a3 * $x ** 3)}}]
    lassign [lnameas::window $times 0.5e-9 [expr {1.0 / $f0}]] start end

    test cubic-gain-$seed "gain of the cubic at a mean step of $step s" -body {
        lnameas::transducer_gain_db [lnameas::dft $times $output $f0 $start $end] \
            [lnameas::dft $times $emf $f0 $start $end]
    } -match near -result [list [cubic_gain_db $a1 $a3 $amplitude] $gain_tolerance]
}

test cubic-sharp "the tolerance is far below a factor of 2 in a3 or a swapped sign" -body {
    set expected [cubic_gain_db $a1 $a3 $amplitude]
    list [expr {abs([cubic_gain_db $a1 [expr {2.0 * $a3}] $amplitude] - $expected) > 50 * $gain_tolerance}] \
        [expr {abs([cubic_gain_db $a1 [expr {-$a3}] $amplitude] - $expected) > 50 * $gain_tolerance}]
} -result {1 1}

# Two-tone intercept of the same cubic
puts "testing the two-tone intercept on y = a1 x - a3 x^3"

# For x = A (cos w1 t + cos w2 t) each fundamental is a1 A - (9/4) a3 A^3
# and each third-order product is (3/4) a3 A^3, so IIP3 = Pin + 10 log10 of their ratio.
set tone_amplitude 0.02
set a3 333.0
set times [uneven_times 21.5e-9 2e-12 9]
set emf [lmap time $times {
    expr {$tone_amplitude * (cos(2.0 * $pi * 5.20e9 * $time) + cos(2.0 * $pi * 5.25e9 * $time + 1.1))}
}]
set output [lmap x $emf {expr {0.5 * ($a1 * $x - $a3 * $x ** 3)}}]
lassign [lnameas::window $times 1e-9 20e-9] start end

test tone-available "an EMF of 20 mV offers -30 dBm" -body {
    lnameas::available_dbm [lnameas::dft $times $emf 5.20e9 $start $end]
} -match near -result {-30.0 0.01}

test cubic-iip3 "both intercepts of the cubic" -body {
    set levels [lmap tone {5.15e9 5.20e9 5.25e9 5.30e9} {
        lnameas::output_dbm [lnameas::dft $times $output $tone $start $end]
    }]
    lassign $levels low_intermod low_fundamental high_fundamental high_intermod
    set figures [lnameas::iip3_figures -30.0 $low_fundamental $low_intermod $high_fundamental $high_intermod]
    set expected [expr {-30.0 + 10.0 * log10(($a1 - 2.25 * $a3 * $tone_amplitude ** 2) / (0.75 * $a3 * $tone_amplitude ** 2))}]
    lmap name {iip3_low_dbm iip3_high_dbm} {expr {abs([dict get $figures $name] - $expected) < 0.02}}
} -result {1 1}


# Two-level intercept of a cubic, and of a cubic bent by a fifth-order term
puts "testing the two-level intercept on y = a1 x - a3 x^3 + a5 x^5"

# For x = A (cos w1 t + cos w2 t) each fundamental is a1 A - (9/4) a3 A^3 + (25/4) a5 A^5
# and each third-order product is (3/4) a3 A^3 - (25/8) a5 A^5, halved by the matched load.
proc two_tone_table {amplitude a1 a3 a5 seed} {
    global pi
    set times [uneven_times 21.5e-9 2e-12 $seed]
    set emf [lmap time $times {
        expr {$amplitude * (cos(2.0 * $pi * 5.20e9 * $time) + cos(2.0 * $pi * 5.25e9 * $time + 1.1))}
    }]
    set output [lmap x $emf {expr {0.5 * ($a1 * $x - $a3 * $x ** 3 + $a5 * $x ** 5)}}]
    dict create file synthetic rows [llength $times] scale_name time scale $times names {vout vemf} \
        kinds {vout real vemf real} columns [dict create vout $output vemf $emf]
}

proc two_tone_expected {amplitude a1 a3 a5} {
    set fundamental [expr {0.5 * ($a1 * $amplitude - 2.25 * $a3 * $amplitude ** 3 + 6.25 * $a5 * $amplitude ** 5)}]
    set intermod [expr {0.5 * abs(0.75 * $a3 * $amplitude ** 3 - 3.125 * $a5 * $amplitude ** 5)}]
    list [lnameas::output_dbm [list $fundamental 0.0]] [lnameas::output_dbm [list $intermod 0.0]]
}

proc two_level {a1 a3 a5} {
    set levels {}
    set pins {}
    foreach amplitude {0.02 0.01002} seed {13 17} {
        set pin [lnameas::available_dbm [list $amplitude 0.0]]
        lappend levels [lnameas::tone_levels [two_tone_table $amplitude $a1 $a3 $a5 $seed] 1e-9 $pin]
        lappend pins $pin
    }
    lnameas::two_level_figures {*}$levels {*}$pins
}

set strong_pin [lnameas::available_dbm {0.02 0.0}]
set weak_pin [lnameas::available_dbm {0.01002 0.0}]

test two-level-cubic "slopes and intercept of the cubic from -30 and -36 dBm" -body {
    set figures [two_level 10.0 333.0 0.0]
    lassign [two_tone_expected 0.02 10.0 333.0 0.0] strong_fundamental strong_intermod
    lassign [two_tone_expected 0.01002 10.0 333.0 0.0] weak_fundamental weak_intermod
    set step [expr {$strong_pin - $weak_pin}]
    set expected [dict create \
        iip3_dbm [expr {min([lnameas::intercept_dbm $strong_pin $strong_fundamental $strong_intermod], \
            [lnameas::intercept_dbm $weak_pin $weak_fundamental $weak_intermod])}] \
        fundamental_slope_low [expr {($strong_fundamental - $weak_fundamental) / $step}] \
        intermod_slope_low [expr {($strong_intermod - $weak_intermod) / $step}]]
    dict set expected fundamental_slope_high [dict get $expected fundamental_slope_low]
    dict set expected intermod_slope_high [dict get $expected intermod_slope_low]
    set errors {}
    dict for {name value} $expected {
        if {abs([dict get $figures $name] - $value) > 0.01} {
            lappend errors "$name [dict get $figures $name] against $value"
        }
    }
    set errors
} -result {}

test two-level-cubic-sharp "the slopes of the cubic are near 1 and 3 and a factor of 2 in a3 moves IIP3 by about 3 dB" -body {
    set figures [two_level 10.0 333.0 0.0]
    set doubled [two_level 10.0 666.0 0.0]
    list [expr {abs([dict get $figures intermod_slope_low] - 3.0) < 0.05}] \
        [expr {[dict get $figures iip3_dbm] - [dict get $doubled iip3_dbm] > 2.5}]
} -result {1 1}

test two-level-fifth "a fifth-order term that bends the product slope is refused" -body {
    two_level 10.0 333.0 8e4
} -returnCodes error -match glob -result "*third-order product rises 2.4* dB/dB, not 3"

test two-level-fundamental "a fundamental slope off 1 is refused" -body {
    lnameas::two_level_figures {-70 -10 -10 -70} {-88 -14 -14 -88} -30 -36
} -returnCodes error -match glob -result "*the low tone rises 0.667 dB/dB, not 1"

test two-level-order "the two levels must be given strong first" -body {
    lnameas::two_level_figures {-88 -16 -16 -88} {-70 -10 -10 -70} -36 -30
} -returnCodes error -match glob -result "*at least 1 dB over the weak one*"

cleanupTests
