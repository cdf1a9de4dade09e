# Mixer reduction tests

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

# Compare lists of numbers pairwise, each within the tolerance given last
proc all_near {expected actual} {
    set tolerance [lindex $expected end]
    set values [lrange $expected 0 end-1]
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values got $actual {
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch all_near all_near

# Compare a dict of numbers, with the tolerance as the last word
proc dict_near {expected actual} {
    set tolerance [lindex $expected end]
    set values [lrange $expected 0 end-1]
    if {[catch {dict size $actual}] || [lsort [dict keys $values]] ne [lsort [dict keys $actual]]} {
        return 0
    }
    dict for {name value} $values {
        set got [dict get $actual $name]
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch dict_near dict_near

# Report a refusal as its error code and message, so a test sees that it came from lnameas::fail
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return "[dict get $options -errorcode]: $message"
    }
    return "accepted: $message"
}

proc uniform_times {stop step} {
    set count [expr {int(round($stop / $step))}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# Draw steps between half and one and a half times the mean step, from a fixed seed
proc uneven_times {stop step seed} {
    expr {srand($seed)}
    set times {}
    set time 0.0
    while {$time < $stop} {
        lappend times $time
        set time [expr {$time + $step * (0.5 + rand())}]
    }
    lappend times $stop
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

proc polar {phasor} {
    lassign $phasor re im
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]
}

set pi [expr {acos(-1.0)}]
set start 100e-9
set end 500e-9
set times [uneven_times 520e-9 0.25e-9 7]
set baseband [tones $times 0.6 {{0.3 5e6 0.7} {0.1 7.5e6 -1.2} {0.02 2.5e6 2.0}}]

# Tone phasors
puts "testing tone phasors on the 2.5 MHz grid"

test tone-phasors-baseband "amplitudes and phases of three tones over 400 ns" -body {
    set phasors [lnameas::tone_phasors $times $baseband {5e6 7.5e6 2.5e6} $start $end]
    concat {*}[lmap phasor $phasors {polar $phasor}]
} -match all_near -result {0.3 0.7 0.1 -1.2 0.02 2.0 2e-4}

test tone-phasors-empty-bin "the 10 MHz bin holds nothing" -body {
    lindex [lnameas::ripple_amplitudes $times $baseband {10e6} $start $end] 0
} -match near -result {0.0 1e-5}

test tone-phasors-sign "a sine of 0.2 V is the phasor {0 -0.2}" -body {
    lindex [lnameas::tone_phasors $times [tones $times 0.0 [list [list 0.2 5e6 [expr {-$pi / 2.0}]]]] {5e6} $start $end] 0
} -match all_near -result {0.0 -0.2 1e-5}

test tone-phasors-rf "a 5.335 GHz tone sampled every 2 ps, 94 samples a cycle" -body {
    set rf_times [uniform_times 8e-9 2e-12]
    set rf [tones $rf_times 0.0 {{1e-3 5.335e9 0.3} {2e-4 10.67e9 0.0}}]
    polar [lindex [lnameas::tone_phasors $rf_times $rf {5.335e9} 0.1e-9 [expr {0.1e-9 + 40 / 5.335e9}]] 0]
} -match all_near -result {1e-3 0.3 1e-6}

set coarse_times [uniform_times 120e-9 0.5e-9]
set coarse [tones $coarse_times 0.0 {{0.1 10e6 0.0} {0.1 200e6 0.0}}]

test tone-phasors-sampling-low "0.5 ns samples suffice for 10 MHz" -body {
    lnameas::ripple_amplitudes $coarse_times $coarse {10e6} 10e-9 110e-9
} -match all_near -result {0.1 1e-4}

test tone-phasors-sampling-high "0.5 ns samples are too few for 200 MHz, listed last" -body {
    refusal {lnameas::tone_phasors $coarse_times $coarse {10e6 200e6} 10e-9 110e-9}
} -match glob -result "LNAMEAS: too few points*0.2 GHz"

test tone-phasors-fraction "a window of 1.75 periods is refused" -body {
    refusal {lnameas::tone_phasors $times $baseband {5e6} $start 450e-9}
} -match glob -result "LNAMEAS: *holds 1.7500000 periods of 5 MHz, not a whole number"

test tone-phasors-slack-over "a window 1e-5 of a cycle long is refused" -body {
    refusal {lnameas::tone_phasors $times $baseband {5e6} $start [expr {$start + (2.0 + 1e-5) / 5e6}]}
} -match glob -result "LNAMEAS: *not a whole number"

test tone-phasors-slack-under "a window 1e-8 of a cycle long is taken" -body {
    polar [lindex [lnameas::tone_phasors $times $baseband {5e6} $start [expr {$start + (2.0 + 1e-8) / 5e6}]] 0]
} -match all_near -result {0.3 0.7 2e-4}

test tone-phasors-subperiod "a window shorter than one period is refused" -body {
    refusal {lnameas::tone_phasors $times $baseband {5e6} $start [expr {$start + 0.4 / 5e6}]}
} -match glob -result "LNAMEAS: *holds 0.4000000 periods*"

test tone-phasors-no-period "a window that holds a tiny fraction of one period is refused" -body {
    refusal {lnameas::tone_phasors $times $baseband {0.1} $start $end}
} -match glob -result "LNAMEAS: *holds 0.0000000 periods of 1e-07 MHz*"

foreach {name from to pattern} {
    before 0.0 -10e-9 "*ends at -10e-9 s, not after its start*"
    early -10e-9 390e-9 "*outside the data*"
    late 200e-9 600e-9 "*outside the data*"
    reversed 500e-9 100e-9 "*not after its start*"
    garbled 100e-9 end "*window end is not a finite number*"
} {
    test tone-phasors-window-$name "a window $name is refused" -body {
        refusal {lnameas::tone_phasors $times $baseband {5e6} $from $to}
    } -match glob -result "LNAMEAS: $pattern"
}

foreach {name make pattern} {
    text {lreplace $baseband 40 40 volts} "*values value 40 is not a finite number ('volts')"
    nan {lreplace $baseband 40 40 NaN} "*values value 40 is not a finite number ('NaN')"
    infinite {lreplace $baseband 40 40 Inf} "*values value 40 is not a finite number*"
    short {lrange $baseband 0 end-1} "*values holds * samples against * times"
    empty {list} "*values holds no samples"
} {
    test tone-phasors-values-$name "values that are $name are refused" -body {
        refusal {lnameas::tone_phasors $times [eval $make] {5e6} $start $end}
    } -match glob -result "LNAMEAS: $pattern"
}

test tone-phasors-single "a single sample is refused" -body {
    refusal {lnameas::tone_phasors {0.0} {1.0} {5e6} 0.0 0.0}
} -match glob -result "LNAMEAS: *single sample"

test tone-phasors-unsorted "times that fall back are refused" -body {
    refusal {lnameas::tone_phasors [lreplace $times 10 11 [lindex $times 11] [lindex $times 10]] $baseband {5e6} $start $end}
} -match glob -result "LNAMEAS: time does not rise*"

foreach {name frequencies pattern} {
    none {} "*tone frequencies holds no values"
    text {5e6 MHz} "*tone frequencies value 1 is not a finite number ('MHz')"
    negative {-5e6} "*tone frequency -5e6 is not positive"
    zero {0.0} "*tone frequency 0.0 is not positive"
} {
    test tone-phasors-frequency-$name "a tone frequency list that is $name is refused" -body {
        refusal {lnameas::tone_phasors $times $baseband $frequencies $start $end}
    } -match glob -result "LNAMEAS: $pattern"
}

# LO ripple
puts "testing the LO ripple amplitudes"

set ripple_times [uniform_times 5e-9 2e-12]
set ripple [tones $ripple_times 0.9 {{2e-3 5.25e9 0.4} {5e-4 10.5e9 -2.0}}]
set ripple_end [expr {0.5e-9 + 21 / 5.25e9}]

test ripple-order "LO and twice the LO, in the order asked" -body {
    list {*}[lnameas::ripple_amplitudes $ripple_times $ripple {5.25e9 10.5e9} 0.5e-9 $ripple_end] \
        {*}[lnameas::ripple_amplitudes $ripple_times $ripple {10.5e9 5.25e9} 0.5e-9 $ripple_end]
} -match all_near -result {2e-3 5e-4 5e-4 2e-3 2e-6}

test ripple-empty "an empty baseband pin is refused" -body {
    refusal {lnameas::ripple_amplitudes {} {} {5.25e9} 0.5e-9 $ripple_end}
} -match glob -result "LNAMEAS: values holds no samples"

test ripple-garbled "a garbled baseband pin is refused" -body {
    refusal {lnameas::ripple_amplitudes $ripple_times [lreplace $ripple 3 3 0.9.1] {5.25e9} 0.5e-9 $ripple_end}
} -match glob -result "LNAMEAS: values value 3 is not a finite number*"

# Settled tones
puts "testing the settling check on steady, growing and falling tones"

# An envelope that changes by ramp over the window, linearly
proc ramped {times ramp} {
    global pi start end
    lmap time $times {
        set envelope [expr {1.0 + $ramp * ($time - $start) / ($end - $start)}]
        expr {0.3 * $envelope * cos(2.0 * $pi * 5e6 * $time + 0.7) + 0.6}
    }
}

proc settle_change {message} {
    if {![regexp {, ([0-9.]+) dB apart} $message -> change]} {
        return "no change in '$message'"
    }
    return $change
}

# Keep to tones that complete whole periods in each half, as the LO ripple does
set steady [tones $times 0.6 {{0.3 5e6 0.7} {0.05 10e6 0.2}}]

test settled-steady "a steady tone gives the whole window's phasor" -body {
    polar [lnameas::settled_tone $times $steady 5e6 $start $end 0.001]
} -match all_near -result {0.3 0.7 2e-4}

test settled-steady-same "the phasor equals tone_phasors over the same window" -body {
    lnameas::csub [lnameas::settled_tone $times $steady 5e6 $start $end 0.001] \
        [lindex [lnameas::tone_phasors $times $steady {5e6} $start $end] 0]
} -result {0.0 0.0}

test settled-leak "a 7.5 MHz tone leaks into the halves and reads as unsettled" -body {
    refusal {lnameas::settled_tone $times $baseband 5e6 $start $end 0.05}
} -match glob -result "LNAMEAS: unsettled: *"

# A ramp of 2 % puts the halves' envelopes at 1.005 and 1.015, 0.0860 dB apart
foreach {name ramp} {growing 0.02 falling -0.02} {
    set expected [expr {abs(20.0 * log10((1.0 + 0.75 * $ramp) / (1.0 + 0.25 * $ramp)))}]

    test settled-$name-measured "a $name tone's halves are measured apart" -body {
        settle_change [refusal {lnameas::settled_tone $times [ramped $times $ramp] 5e6 $start $end 0.0}]
    } -match near -result [list $expected 0.003]

    test settled-$name-refused "a $name tone is refused just under its change" -body {
        refusal {lnameas::settled_tone $times [ramped $times $ramp] 5e6 $start $end [expr {$expected - 0.006}]}
    } -match glob -result "LNAMEAS: unsettled: the tone at 5 MHz*"

    test settled-$name-taken "a $name tone is taken just over its change" -body {
        lindex [polar [lnameas::settled_tone $times [ramped $times $ramp] 5e6 $start $end [expr {$expected + 0.006}]]] 0
    } -match near -result [list [expr {0.3 * (1.0 + 0.5 * $ramp)}] 1e-3]
}

test settled-one-period "a window of one period cannot be split" -body {
    refusal {lnameas::settled_tone $times $baseband 5e6 $start 300e-9 0.1}
} -match glob -result "LNAMEAS: the window holds one period of 5 MHz*"

test settled-silent "a silent pin is refused" -body {
    refusal {lnameas::settled_tone $times [lrepeat [llength $times] 0.0] 5e6 $start $end 0.1}
} -match glob -result "LNAMEAS: no tone at 5 MHz*"

foreach {name tolerance pattern} {
    negative -0.1 "*tolerance -0.1 dB is negative"
    text dB "*settling tolerance is not a finite number ('dB')"
    nan NaN "*settling tolerance is not a finite number ('NaN')"
} {
    test settled-tolerance-$name "a $name tolerance is refused" -body {
        refusal {lnameas::settled_tone $times $baseband 5e6 $start $end $tolerance}
    } -match glob -result "LNAMEAS: $pattern"
}

test settled-empty "empty data is refused" -body {
    refusal {lnameas::settled_tone {} {} 5e6 $start $end 0.1}
} -match glob -result "LNAMEAS: values holds no samples"

test settled-short "values shorter than the times are refused" -body {
    refusal {lnameas::settled_tone $times [lrange $baseband 1 end] 5e6 $start $end 0.1}
} -match glob -result "LNAMEAS: values holds * samples against * times"

# Conversion gain
puts "testing the conversion gain"

test conversion-gain "10 mV at RF into 100 mV at baseband is 20 dB" -body {
    lnameas::conversion_gain_db {0.01 0.0} {0.0 0.1}
} -match near -result {20.0 1e-9}

test conversion-gain-order "the same phasors in the other order give -20 dB" -body {
    lnameas::conversion_gain_db {0.0 0.1} {0.01 0.0}
} -match near -result {-20.0 1e-9}

test conversion-gain-phase "the phases do not count" -body {
    lnameas::conversion_gain_db {0.003 -0.004} {-0.03 0.04}
} -match near -result {20.0 1e-9}

foreach {name rf baseband pattern} {
    zero {0.0 0.0} {0.0 0.1} "the RF phasor is zero*"
    silent {0.01 0.0} {0.0 0.0} "cannot take dB of magnitude 0*"
    short {0.01} {0.0 0.1} "RF phasor is not a complex value*"
    empty {0.01 0.0} {} "baseband phasor is not a complex value*"
    text {0.01 0.0} {0.0 volt} "baseband phasor is not a finite number ('volt')"
    nan {NaN 0.0} {0.0 0.1} "RF phasor is not a finite number ('NaN')"
} {
    test conversion-gain-$name "a $name phasor is refused" -body {
        refusal {lnameas::conversion_gain_db $rf $baseband}
    } -match glob -result "LNAMEAS: $pattern"
}

# I/Q balance
puts "testing the I/Q balance on mixed and synthetic tones"

# Mix an RF tone with an LO whose I leads its Q by 90 degrees, scaled down to
# a 100 MHz LO so that a few thousand samples hold 400 ns
proc mixed {rf_frequency} {
    global pi
    set mix_times [uniform_times 520e-9 0.25e-9]
    set rf [tones $mix_times 0.0 [list [list 0.01 $rf_frequency 0.4]]]
    set lo 100e6
    set i [lmap time $mix_times value $rf {expr {$value * cos(2.0 * $pi * $lo * $time)}}]
    set q [lmap time $mix_times value $rf {expr {$value * cos(2.0 * $pi * $lo * $time - $pi / 2.0)}}]
    lassign [lnameas::tone_phasors $mix_times $i {5e6} 100e-9 500e-9] i_phasor
    lassign [lnameas::tone_phasors $mix_times $q {5e6} 100e-9 500e-9] q_phasor
    lnameas::iq_balance $i_phasor $q_phasor
}

test iq-mixed-above "RF above the LO gives Q leading I by exactly 90 degrees" -body {
    mixed 105e6
} -match dict_near -result {gain_db 0.0 phase_error_deg 0.0 1e-4}

test iq-mixed-below "RF below the LO gives 180 degrees of error" -body {
    set balance [mixed 95e6]
    list [dict get $balance gain_db] [expr {abs([dict get $balance phase_error_deg])}]
} -match all_near -result {0.0 180.0 1e-4}

proc quadrature {gain_db error_deg} {
    global pi times
    set q_amplitude [expr {0.2 * 10.0 ** (-$gain_db / 20.0)}]
    set i [tones $times 0.0 {{0.2 5e6 0.3}}]
    set q [tones $times 0.0 [list [list $q_amplitude 5e6 [expr {0.3 + (90.0 + $error_deg) * $pi / 180.0}]]]]
    lassign [lnameas::tone_phasors $times $i {5e6} 100e-9 500e-9] i_phasor
    lassign [lnameas::tone_phasors $times $q {5e6} 100e-9 500e-9] q_phasor
    lnameas::iq_balance $i_phasor $q_phasor
}

foreach gain {0.2 -0.2} {
    foreach error {1.5 -1.5} {
        test iq-error-$gain-$error "I over Q by $gain dB, Q leading by 90 + $error degrees" -body {
            quadrature $gain $error
        } -match dict_near -result [list gain_db $gain phase_error_deg $error 1e-3]
    }
}

test iq-swapped-lo "Q equal to I reads -90 degrees" -body {
    quadrature 0.0 -90.0
} -match dict_near -result {gain_db 0.0 phase_error_deg -90.0 1e-3}

test iq-swapped-phasors "I and Q given the other way round read 180 degrees" -body {
    lnameas::iq_balance {0.0 0.1} {0.2 0.0}
} -match dict_near -result {gain_db -6.0206 phase_error_deg 180.0 1e-4}

test iq-wrap "a lead of -270 degrees wraps to no error" -body {
    set i [list [expr {cos(170.0 * $pi / 180.0)}] [expr {sin(170.0 * $pi / 180.0)}]]
    set q [list [expr {cos(-100.0 * $pi / 180.0)}] [expr {sin(-100.0 * $pi / 180.0)}]]
    lnameas::iq_balance $i $q
} -match dict_near -result {gain_db 0.0 phase_error_deg 0.0 1e-9}

foreach {name i q pattern} {
    zero-i {0.0 0.0} {0.0 0.1} "the I phasor is zero*"
    zero-q {0.1 0.0} {0.0 0.0} "the Q phasor is zero*"
    short {0.1} {0.0 0.1} "I phasor is not a complex value*"
    empty {0.1 0.0} {} "Q phasor is not a complex value*"
    nan {0.1 0.0} {NaN 0.1} "Q phasor is not a finite number ('NaN')"
    text {0.1 x} {0.0 0.1} "I phasor is not a finite number ('x')"
} {
    test iq-$name "a $name phasor is refused" -body {
        refusal {lnameas::iq_balance $i $q}
    } -match glob -result "LNAMEAS: $pattern"
}

# Baseband bandwidth
puts "testing the baseband -3 dB point"

proc one_pole {frequencies pole gain} {
    lmap frequency $frequencies {expr {$gain / sqrt(1.0 + ($frequency / $pole) ** 2)}}
}

set sweep {}
for {set index 0} {$index <= 40} {incr index} {
    lappend sweep [expr {1e6 * 10.0 ** ($index / 20.0)}]
}

# A 30 MHz pole is 3 dB down at 29.93 MHz
test bandwidth-pole "a single pole at 30 MHz" -body {
    lnameas::baseband_bandwidth $sweep [one_pole $sweep 30e6 1.0]
} -match near -result {29.9289e6 0.02e6}

test bandwidth-gain "the same pole behind 20 dB of gain" -body {
    lnameas::baseband_bandwidth $sweep [one_pole $sweep 30e6 10.0]
} -match near -result {29.9289e6 0.02e6}

test bandwidth-log "0, -1 and -5 dB at 1, 10 and 100 MHz cross at the geometric mean" -body {
    lnameas::baseband_bandwidth {1e6 10e6 100e6} [list 1.0 [expr {10 ** (-1 / 20.0)}] [expr {10 ** (-5 / 20.0)}]]
} -match near -result {31.6228e6 1e3}

test bandwidth-point "a crossing on a point gives that point" -body {
    lnameas::baseband_bandwidth {1e6 10e6 20e6 40e6} [list 2.0 2.0 [expr {2.0 * 10 ** (-3 / 20.0)}] 1.0]
} -match near -result {20e6 1.0}

test bandwidth-first "the drop counts from the first point, not the largest" -body {
    lnameas::baseband_bandwidth {1e6 10e6 20e6 100e6} [lmap level {0.0 0.5 -1.0 -5.0} {expr {10 ** ($level / 20.0)}}]
} -match near -result {44.7214e6 1e3}

foreach {name frequencies levels pattern} {
    peaking {1e6 10e6 20e6 100e6} {0.0 1.5 -1.0 -5.0} "the response peaks 1.500 dB over its first value at 10 MHz*"
    flat {1e6 10e6 100e6} {0.0 -1.0 -2.9} "the response never falls 3 dB (it is 2.900 dB down at 100 MHz)"
    two {1e6 100e6} {0.0 -5.0} "the response holds 2 points, at least 3 are needed"
    unsorted {1e6 20e6 10e6 100e6} {0.0 -1.0 -2.0 -5.0} "frequencies does not rise (20e6 then 10e6)"
    repeated {1e6 10e6 10e6 100e6} {0.0 -1.0 -2.0 -5.0} "frequencies does not rise (10e6 then 10e6)"
    zero-frequency {0.0 10e6 100e6} {0.0 -1.0 -5.0} "the response starts at 0.0 Hz*"
} {
    test bandwidth-$name "a $name response is refused" -body {
        refusal {lnameas::baseband_bandwidth $frequencies [lmap level $levels {expr {10 ** ($level / 20.0)}}]}
    } -match glob -result "LNAMEAS: $pattern"
}

foreach {name frequencies magnitudes pattern} {
    zero {1e6 10e6 100e6} {1.0 0.0 0.5} "the response holds magnitude 0.0, not above zero"
    negative {1e6 10e6 100e6} {1.0 -0.9 0.5} "the response holds magnitude -0.9, not above zero"
    nan {1e6 10e6 100e6} {1.0 NaN 0.5} "magnitudes value 1 is not a finite number ('NaN')"
    text {1e6 ten 100e6} {1.0 0.9 0.5} "frequencies value 1 is not a finite number ('ten')"
    mismatched {1e6 10e6 100e6} {1.0 0.9} "the response holds 2 magnitudes against 3 frequencies"
    empty {} {} "frequencies holds no values"
} {
    test bandwidth-$name "$name data is refused" -body {
        refusal {lnameas::baseband_bandwidth $frequencies $magnitudes}
    } -match glob -result "LNAMEAS: $pattern"
}

# Two-tone products
puts "testing the two-tone products and the intercept from them"

set two_tone [tones $times 0.1 {{0.3 5e6 0.2} {0.28 7.5e6 1.0} {0.003 2.5e6 -0.5} {0.002 10e6 2.5} {0.01 15e6 0.0}}]
set products {fundamental_low 0.3 fundamental_high 0.28 intermod_low 0.003 intermod_high 0.002 2e-5}

test products-order "tones at 5 and 7.5 MHz with products at 2.5 and 10 MHz" -body {
    lnameas::two_tone_products $times $two_tone 5e6 7.5e6 $start $end
} -match dict_near -result $products

test products-swapped "the tones given the other way round" -body {
    lnameas::two_tone_products $times $two_tone 7.5e6 5e6 $start $end
} -match dict_near -result $products

test products-levels "levels in the order of two_level_figures, into 50 ohms" -body {
    lnameas::product_levels_dbm {fundamental_low 0.1 fundamental_high 0.2 intermod_low 0.001 intermod_high 0.002}
} -match all_near -result {-50.0 -10.0 -3.9794 -43.9794 1e-4}

# A cubic a1 x - a3 x^3 driven by two tones of A each gives fundamentals of
# a1 A - (9/4) a3 A^3 and products of (3/4) a3 A^3, halved by a matched load
proc cubic_levels {amplitude a1 a3} {
    global times start end
    set emf [tones $times 0.0 [list [list $amplitude 5e6 0.0] [list $amplitude 7.5e6 1.1]]]
    set output [lmap x $emf {expr {0.5 * ($a1 * $x - $a3 * $x ** 3)}}]
    lnameas::product_levels_dbm [lnameas::two_tone_products $times $output 5e6 7.5e6 $start $end]
}

proc cubic_intercept {amplitude a1 a3} {
    set pin [lnameas::available_dbm [list $amplitude 0.0]]
    expr {$pin + 10.0 * log10(($a1 - 2.25 * $a3 * $amplitude ** 2) / (0.75 * $a3 * $amplitude ** 2))}
}

test products-iip3 "the intercept of a cubic from two levels 6 dB apart" -body {
    set strong_pin [lnameas::available_dbm {0.02 0.0}]
    set weak_pin [lnameas::available_dbm {0.01 0.0}]
    set figures [lnameas::two_level_figures [cubic_levels 0.02 10.0 333.0] [cubic_levels 0.01 10.0 333.0] $strong_pin $weak_pin]
    dict get $figures iip3_dbm
} -match near -result [list [expr {min([cubic_intercept 0.02 10.0 333.0], [cubic_intercept 0.01 10.0 333.0])}] 0.01]

test products-iip3-sharp "twice the cubic term moves the intercept by 3 dB" -body {
    expr {[cubic_intercept 0.02 10.0 333.0] - [cubic_intercept 0.02 10.0 666.0] > 2.5}
} -result 1

foreach {name f1 f2 pattern} {
    same 5e6 5e6 "the two tones are both at 5e6 Hz"
    folded 5e6 12.5e6 "the lower product 2 f1 - f2 falls at -2.5 MHz, not above zero"
    text 5e6 seven "second tone is not a finite number ('seven')"
} {
    test products-$name "tones that are $name are refused" -body {
        refusal {lnameas::two_tone_products $times $two_tone $f1 $f2 $start $end}
    } -match glob -result "LNAMEAS: $pattern"
}

test products-window "a window of 1.5 periods of 7.5 MHz is refused" -body {
    refusal {lnameas::two_tone_products $times $two_tone 5e6 7.5e6 $start 300e-9}
} -match glob -result "LNAMEAS: *holds 1.5000000 periods of 7.5 MHz*"

test products-garbled "garbled data is refused" -body {
    refusal {lnameas::two_tone_products $times [lreplace $two_tone 9 9 nan] 5e6 7.5e6 $start $end}
} -match glob -result "LNAMEAS: values value 9 is not a finite number ('nan')"

test products-empty "empty data is refused" -body {
    refusal {lnameas::two_tone_products {} {} 5e6 7.5e6 $start $end}
} -match glob -result "LNAMEAS: values holds no samples"

foreach {name products pattern} {
    missing {fundamental_low 0.1 fundamental_high 0.2 intermod_low 0.001} "the products hold no intermod_high"
    zero {fundamental_low 0.1 fundamental_high 0.2 intermod_low 0.0 intermod_high 0.002} "cannot take dB of power 0*"
    text {fundamental_low 0.1 fundamental_high high intermod_low 0.001 intermod_high 0.002} "fundamental_high is not a finite number ('high')"
} {
    test products-levels-$name "$name products are refused" -body {
        refusal {lnameas::product_levels_dbm $products}
    } -match glob -result "LNAMEAS: $pattern"
}

# Compression
puts "testing the 1 dB compression point"

set levels {-40 -35 -30 -25 -20 -15}

test compression-value "a drop of 0.8 then 1.5 dB crosses at -23.57 dBm" -body {
    set point [lnameas::compression_point_dbm $levels {20.0 19.9 19.6 19.2 18.5 17.0} 20.0]
    list [format %.4f [dict get $point value]] [dict get $point bound]
} -result {-23.5714 exact}

test compression-reference "the drop counts from the small-signal gain given" -body {
    set point [lnameas::compression_point_dbm $levels {20.0 19.9 19.6 19.2 18.5 17.0} 19.9]
    list [format %.4f [dict get $point value]] [dict get $point bound]
} -result {-22.8571 exact}

test compression-point "a drop of exactly 1 dB on a level gives that level" -body {
    set point [lnameas::compression_point_dbm $levels {20.0 19.9 19.6 19.0 18.5 17.0} 20.0]
    list [format %.4f [dict get $point value]] [dict get $point bound]
} -result {-25.0000 exact}

test compression-lower-bound "a drop that never reaches 1 dB gives the highest level as a lower bound" -body {
    lnameas::compression_point_dbm $levels {20.0 19.9 19.8 19.5 19.3 19.1} 20.0
} -result {value -15 bound lower}

test compression-small-expansion "0.15 dB of expansion is taken" -body {
    dict get [lnameas::compression_point_dbm $levels {20.0 20.15 19.6 19.2 18.5 17.0} 20.0] bound
} -result exact

foreach {name levels_dbm gains pattern} {
    expansion {-40 -35 -30 -25 -20 -15} {20.0 20.3 19.6 19.2 18.5 17.0} "the gain rises 0.300 dB over the small-signal gain at -35.00 dBm*"
    late-expansion {-40 -35 -30 -25 -20 -15} {20.0 19.9 19.6 18.5 20.5 17.0} "the gain rises 0.500 dB*at -20.00 dBm*"
    compressed {-40 -35 -30} {18.8 18.5 18.0} "the gain is already 1.200 dB down at the lowest level of -40.00 dBm"
    falling {-40 -30 -35 -25} {20.0 19.9 19.6 19.2} "levels does not rise (-30 then -35)"
    single {-40} {20.0} "the sweep holds a single level"
    mismatched {-40 -35 -30} {20.0 19.9} "the sweep holds 2 gains against 3 levels"
    empty {} {} "levels holds no values"
    nan {-40 -35 -30} {20.0 NaN 19.0} "gains value 1 is not a finite number ('NaN')"
    text {-40 -35 dBm} {20.0 19.9 19.0} "levels value 2 is not a finite number ('dBm')"
} {
    test compression-$name "a $name sweep is refused" -body {
        refusal {lnameas::compression_point_dbm $levels_dbm $gains 20.0}
    } -match glob -result "LNAMEAS: $pattern"
}

test compression-small-signal "a garbled small-signal gain is refused" -body {
    refusal {lnameas::compression_point_dbm $levels {20.0 19.9 19.6 19.2 18.5 17.0} gain}
} -match glob -result "LNAMEAS: small-signal gain is not a finite number ('gain')"

# Crossing width
puts "testing the crossing width on a tanh split"

proc split_sweep {stop scale} {
    set differences {}
    for {set index 0} {$index * 0.005 <= $stop + 1e-12} {incr index} {
        lappend differences [expr {$index * 0.005}]
    }
    list $differences [lmap difference $differences {expr {$scale * tanh($difference / 0.1)}}]
}

lassign [split_sweep 0.6 1.0] differences splits

# The minor share (1 - s) / 2 with s = tanh(d / 0.1) / tanh(6)
foreach {fraction expected} {0.1 0.109858 0.01 0.229726} {
    test crossing-width-$fraction "the minor switch at $fraction of the current" -body {
        lnameas::crossing_width $differences $splits $fraction
    } -match near -result [list $expected 2e-4]
}

test crossing-width-raw "a raw split of the other sign gives the same width" -body {
    lassign [split_sweep 0.6 -0.37] differences_raw splits_raw
    lnameas::crossing_width $differences_raw $splits_raw 0.1
} -match near -result {0.109858 2e-4}

test crossing-width-short-sweep "a sweep that ends before the switch is off is refused" -body {
    lassign [split_sweep 0.1 1.0] short_differences short_splits
    refusal {lnameas::crossing_width $short_differences $short_splits 0.01}
} -match glob -result "LNAMEAS: the sweep never gets the minor switch down to 0.01 of the current*"

test crossing-width-dip "a split that falls is refused" -body {
    refusal {lnameas::crossing_width $differences [lreplace $splits 30 30 [expr {[lindex $splits 30] - 0.01}]] 0.1}
} -match glob -result "LNAMEAS: the split falls from * at 0.15 V"

test crossing-width-first "a sweep already past the crossing at its first point is refused" -body {
    refusal {lnameas::crossing_width [lrange $differences 60 end] [lrange $splits 60 end] 0.1}
} -match glob -result "LNAMEAS: the minor switch carries * at the first point, already at most 0.1"

foreach {name fraction pattern} {
    zero 0.0 "fraction 0.0 lies outside 0 to 0.5"
    half 0.5 "fraction 0.5 lies outside 0 to 0.5"
    text tenth "fraction is not a finite number ('tenth')"
} {
    test crossing-width-fraction-$name "a $name fraction is refused" -body {
        refusal {lnameas::crossing_width $differences $splits $fraction}
    } -match glob -result "LNAMEAS: $pattern"
}

foreach {name sweep_differences sweep_splits pattern} {
    negative {-0.01 0.0 0.1 0.2} {-0.1 0.0 0.8 1.0} "the sweep starts at -0.01 V, below zero"
    unsorted {0.0 0.2 0.1 0.3} {0.0 0.8 0.9 1.0} "differences does not rise (0.2 then 0.1)"
    zero-end {0.0 0.1 0.2} {0.0 0.5 0.0} "the split is zero at the largest difference"
    two {0.0 0.3} {0.0 1.0} "the sweep holds 2 points, at least 3 are needed"
    mismatched {0.0 0.1 0.2} {0.0 0.5} "the sweep holds 2 splits against 3 differences"
    empty {} {} "differences holds no values"
    nan {0.0 0.1 0.2} {0.0 NaN 1.0} "splits value 1 is not a finite number ('NaN')"
} {
    test crossing-width-$name "a $name sweep is refused" -body {
        refusal {lnameas::crossing_width $sweep_differences $sweep_splits 0.1}
    } -match glob -result "LNAMEAS: $pattern"
}

# Gate states
puts "testing the fractions of the LO cycle in each gate state"

set lo_times [uniform_times 2.2e-9 2e-12]
set lo_period [expr {1.0 / 5.25e9}]
set lo_end [expr {0.1e-9 + 10 * $lo_period}]

proc gates {offset} {
    global lo_times pi
    set plus [lmap time $lo_times {expr {1.2 + 0.5 * sin(2.0 * $pi * 5.25e9 * $time) + $offset}}]
    set minus [lmap time $lo_times {expr {1.2 - 0.5 * sin(2.0 * $pi * 5.25e9 * $time)}}]
    list $plus $minus
}

# A difference sin + offset spends 0.5 - asin((w - offset) / A) / pi of the cycle above w
lassign [gates 0.0] plus minus
test gate-states-sine "a sine difference of 1 V against a width of 0.3 V" -body {
    lnameas::gate_state_fractions $lo_times $plus $minus 0.3 $lo_period 0.1e-9 $lo_end
} -match dict_near -result {plus 0.403013 minus 0.403013 crossing 0.193973 3e-4}

lassign [gates 0.2] plus minus
test gate-states-offset "an offset of 0.2 V moves time from minus to plus" -body {
    lnameas::gate_state_fractions $lo_times $plus $minus 0.3 $lo_period 0.1e-9 $lo_end
} -match dict_near -result {plus 0.468116 minus 0.333333 crossing 0.198551 3e-4}

test gate-states-swapped "the gates the other way round swap plus and minus" -body {
    lnameas::gate_state_fractions $lo_times $minus $plus 0.3 $lo_period 0.1e-9 $lo_end
} -match dict_near -result {plus 0.333333 minus 0.468116 crossing 0.198551 3e-4}

test gate-states-sum "the fractions sum to 1" -body {
    set fractions [lnameas::gate_state_fractions $lo_times $plus $minus 0.3 $lo_period 0.1e-9 $lo_end]
    expr {[dict get $fractions plus] + [dict get $fractions minus] + [dict get $fractions crossing]}
} -match near -result {1.0 1e-12}

# Trapezoids of 200 ps with 20 ps edges, 100 ps on and 60 ps off, sampled every
# 1 ps: the difference runs from -1 to 1 V in each edge and passes +-0.35 V
# halfway between samples, 6.5 ps from each end of the edge
proc trapezoid_gates {} {
    set times {}
    set plus {}
    set minus {}
    for {set index 0} {$index <= 1200} {incr index} {
        set phase [expr {$index % 200}]
        if {$phase < 20} {
            set level [expr {$phase / 20.0}]
        } elseif {$phase < 120} {
            set level 1.0
        } elseif {$phase < 140} {
            set level [expr {1.0 - ($phase - 120) / 20.0}]
        } else {
            set level 0.0
        }
        lappend times [expr {$index * 1e-12}]
        lappend plus [expr {0.7 + $level}]
        lappend minus [expr {1.7 - $level}]
    }
    list $times $plus $minus
}
lassign [trapezoid_gates] edge_times edge_plus edge_minus

test gate-states-edges "crossings between samples are timed exactly" -body {
    lnameas::gate_state_fractions $edge_times $edge_plus $edge_minus 0.35 200e-12 0.0 1e-9
} -match dict_near -result {plus 0.565 minus 0.365 crossing 0.07 1e-9}

test gate-states-edges-swapped "the trapezoids the other way round" -body {
    lnameas::gate_state_fractions $edge_times $edge_minus $edge_plus 0.35 200e-12 0.0 1e-9
} -match dict_near -result {plus 0.365 minus 0.565 crossing 0.07 1e-9}

test gate-states-edges-width "twice the width gives twice the crossing" -body {
    dict get [lnameas::gate_state_fractions $edge_times $edge_plus $edge_minus 0.7 200e-12 0.0 1e-9] crossing
} -match near -result {0.14 1e-9}

foreach {name width period from to pattern} {
    fraction 0.35 200e-12 0.0 0.9e-9 "*holds 4.5000000 periods*"
    outside 0.35 200e-12 0.2e-9 1.4e-9 "*outside the data*"
    zero-width 0.0 200e-12 0.0 1e-9 "width 0.0 V is not positive"
    negative-period 0.35 -200e-12 0.0 1e-9 "period -200e-12 s is not positive"
    text-width wide 200e-12 0.0 1e-9 "width is not a finite number ('wide')"
} {
    test gate-states-$name "a $name window or setting is refused" -body {
        refusal {lnameas::gate_state_fractions $edge_times $edge_plus $edge_minus $width $period $from $to}
    } -match glob -result "LNAMEAS: $pattern"
}

test gate-states-sparse "ten samples a period are too few" -body {
    set sparse_times [lmap index [lsearch -all $edge_times *] {expr {$index * 20e-12}}]
    refusal {lnameas::gate_state_fractions [lrange $sparse_times 0 60] [lrange $edge_plus 0 60] [lrange $edge_minus 0 60] 0.35 200e-12 0.0 1e-9}
} -match glob -result "LNAMEAS: too few points: * samples over 5 LO periods"

foreach {name gate_plus gate_minus pattern} {
    empty {[list]} {[list]} "gate_plus holds no samples"
    short {[lrange $edge_plus 0 end-1]} {$edge_minus} "gate_plus holds 1200 samples against 1201 times"
    nan {$edge_plus} {[lreplace $edge_minus 7 7 NaN]} "gate_minus value 7 is not a finite number ('NaN')"
    text {[lreplace $edge_plus 7 7 high]} {$edge_minus} "gate_plus value 7 is not a finite number ('high')"
} {
    test gate-states-$name "$name gates are refused" -body "
        refusal {lnameas::gate_state_fractions \$edge_times $gate_plus $gate_minus 0.35 200e-12 0.0 1e-9}
    " -match glob -result "LNAMEAS: $pattern"
}

# Noise figure
puts "testing the DSB noise figure on hand-computed cases"

# 4 k T0 Rs for 50 ohms is 8.0078e-19 V^2/Hz
set source_density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]

test nf-source-only "a noiseless mixer with only the source reads 0 dB" -body {
    lnameas::mixer_nf_db 10.0 $source_density 0.0 0.0 0.2 50.0
} -match near -result {0.0 1e-9}

test nf-double-input "an input noise twice the source's reads 3.01 dB" -body {
    lnameas::mixer_nf_db 10.0 [expr {sqrt(2.0) * $source_density}] 0.0 0.0 0.2 50.0
} -match near -result {3.0103 1e-4}

# At w = 0.25, 4 and 4/3 G^2 4kT0Rs at the crossing and off add 2 G^2 4kT0Rs
test nf-double-baseband "baseband noise equal to the converted source reads 3.01 dB" -body {
    lnameas::mixer_nf_db 10.0 $source_density [expr {20.0 * $source_density}] [expr {10.0 * sqrt(4.0 / 3.0) * $source_density}] 0.25 50.0
} -match near -result {3.0103 1e-4}

test nf-double-baseband-weights "the same noises at w = 0.75 read 4.26 dB" -body {
    lnameas::mixer_nf_db 10.0 $source_density [expr {20.0 * $source_density}] [expr {10.0 * sqrt(4.0 / 3.0) * $source_density}] 0.75 50.0
} -match near -result {4.2597 1e-4}

test nf-mixed "G 12.6, 1.6 nV, 60 and 25 nV at w = 0.12" -body {
    lnameas::mixer_nf_db 12.6 1.6e-9 60e-9 25e-9 0.12 50.0
} -match near -result {8.48746 1e-4}

test nf-source-slack "an input noise 0.5 % under the source's is taken" -body {
    lnameas::mixer_nf_db 10.0 [expr {sqrt(0.995) * $source_density}] 0.0 0.0 0.2 50.0
} -match near -result {-0.02177 1e-4}

test nf-silent-source "an input noise 1.5 % under the source's is refused" -body {
    refusal {lnameas::mixer_nf_db 10.0 [expr {sqrt(0.985) * $source_density}] 0.0 0.0 0.2 50.0}
} -match glob -result "LNAMEAS: inoise_on of * lies below the source's own*"

foreach {name arguments pattern} {
    negative-gain {-10.0 1e-9 0.0 0.0 0.2 50.0} "gain -10.0 is negative"
    zero-gain {0.0 1e-9 0.0 0.0 0.2 50.0} "the gain and the source resistance must be above zero*"
    zero-source {10.0 1e-9 0.0 0.0 0.2 0.0} "the gain and the source resistance must be above zero*"
    negative-noise {10.0 1e-9 -1e-9 0.0 0.2 50.0} "noise_crossing -1e-9 is negative"
    weight {10.0 1e-9 0.0 0.0 1.2 50.0} "crossing_fraction 1.2 is more than 1"
    negative-weight {10.0 1e-9 0.0 0.0 -0.1 50.0} "crossing_fraction -0.1 is negative"
    nan {10.0 NaN 0.0 0.0 0.2 50.0} "inoise_on is not a finite number ('NaN')"
    infinite {10.0 1e-9 Inf 0.0 0.2 50.0} "noise_crossing is not a finite number ('Inf')"
    text {10.0 1e-9 0.0 quiet 0.2 50.0} "noise_off is not a finite number ('quiet')"
    empty {10.0 1e-9 0.0 0.0 {} 50.0} "crossing_fraction is not a finite number ('')"
} {
    test nf-$name "a $name input is refused" -body {
        refusal {lnameas::mixer_nf_db {*}$arguments}
    } -match glob -result "LNAMEAS: $pattern"
}

cleanupTests
