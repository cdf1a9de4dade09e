# LNA transient figures

# Transient windows and integrals

proc lnameas::window {times from period} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from < $first || $from >= $last} {
        fail "the window start $from s lies outside the data ($first to $last s)"
    }

    # Allow for rounding in the cycle count only
    set count [expr {int(floor(($last - $from) / $period + 1e-9))}]
    if {$count < 1} {
        fail "less than one period of $period s lies between $from s and the last sample at $last s"
    }
    list $from [expr {min($from + $count * $period, $last)}]
}

proc lnameas::clip {times values start end} {
    set clipped_times [list $start]
    set clipped_values [list [interpolate $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $end} {
            lappend clipped_times $time
            lappend clipped_values $value
        }
    }
    lappend clipped_times $end
    lappend clipped_values [interpolate $times $values $end]
    list $clipped_times $clipped_values
}

proc lnameas::trapezoid {times values} {
    set sum 0.0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    return $sum
}

proc lnameas::mean {times values start end} {
    lassign [clip $times $values $start $end] clipped_times clipped_values
    expr {[trapezoid $clipped_times $clipped_values] / ($end - $start)}
}

proc lnameas::dft {times values frequency start end} {
    variable pi
    variable samples_per_cycle
    lassign [clip $times $values $start $end] clipped_times clipped_values
    set cycles [expr {($end - $start) * $frequency}]
    if {[llength $clipped_times] < $samples_per_cycle * $cycles} {
        fail [format "too few points: %d samples over %.4g cycles of %.4g GHz" \
            [llength $clipped_times] $cycles [expr {$frequency / 1e9}]]
    }
    set omega [expr {2.0 * $pi * $frequency}]
    set cosine [lmap time $clipped_times value $clipped_values {expr {$value * cos($omega * $time)}}]
    set sine [lmap time $clipped_times value $clipped_values {expr {-$value * sin($omega * $time)}}]

    # Scale to the peak amplitude
    set factor [expr {2.0 / ($end - $start)}]
    list [expr {$factor * [trapezoid $clipped_times $cosine]}] [expr {$factor * [trapezoid $clipped_times $sine]}]
}

proc lnameas::window_values {times values start end} {
    set inside {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $end} {
            lappend inside $value
        }
    }
    if {![llength $inside]} {
        fail "no sample lies between $start s and $end s"
    }
    return $inside
}

proc lnameas::window_peak {times values start end} {
    largest_magnitude [window_values $times $values $start $end]
}

proc lnameas::window_low {times values start end} {
    lowest [window_values $times $values $start $end]
}

# Large-signal figures

proc lnameas::transducer_gain_db {vout vemf} {
    if {[cabs $vemf] == 0} {
        fail "the source EMF has no component at the tone"
    }
    db20 [expr {2.0 * [cabs $vout] / [cabs $vemf]}]
}

# Refuse a source EMF whose available power is not the one given by -pin
proc lnameas::check_source {emf_amplitude frequency pin} {
    variable pin_tolerance_db
    set available [available_dbm $emf_amplitude]
    if {abs($available - $pin) > $pin_tolerance_db} {
        fail [format "the source offers %.2f dBm at %.4g GHz, not the %.2f dBm given by -pin" \
            $available [expr {$frequency / 1e9}] $pin]
    }
}

# Small-signal gain from an AC run with the 50 ohm source and load, 2 vout / vemf
proc lnameas::ac_gain_db {table frequency} {
    transducer_gain_db [value_at $table vout $frequency] [value_at $table vemf $frequency]
}

proc lnameas::large_figures {table ac_table from pin} {
    variable center
    set times [scale $table time]
    set vout [column $table vout]
    set vemf [column $table vemf]
    lassign [window $times $from [expr {1.0 / $center}]] start end

    set emf [dft $times $vemf $center $start $end]
    check_source $emf $center $pin
    set gain [transducer_gain_db [dft $times $vout $center $start $end] $emf]
    set s21 [ac_gain_db $ac_table $center]

    # Find the highest collector swing and the lowest trough
    set names [matching_columns $table vce_*]
    set peaks [lmap name $names {
        window_peak $times [column $table $name] $start $end
    }]
    set troughs [lmap name $names {
        window_low $times [column $table $name] $start $end
    }]

    dict create gain_db $gain s21_db $s21 gain_drop_db [expr {abs($s21 - $gain)}] \
        vce_peak_v [highest $peaks] vce_trough_v [lowest $troughs]
}

proc lnameas::intercept_dbm {pin fundamental_dbm intermod_dbm} {
    expr {$pin + ($fundamental_dbm - $intermod_dbm) / 2.0}
}

proc lnameas::iip3_figures {pin low_fundamental_dbm low_intermod_dbm high_fundamental_dbm high_intermod_dbm} {
    set low [intercept_dbm $pin $low_fundamental_dbm $low_intermod_dbm]
    set high [intercept_dbm $pin $high_fundamental_dbm $high_intermod_dbm]
    dict create iip3_dbm [lowest [list $low $high]] iip3_low_dbm $low iip3_high_dbm $high
}

# Output levels in dBm of the products and tones, as {low_intermod low_fundamental
# high_fundamental high_intermod}, after the source is checked against pin.
proc lnameas::tone_levels {table from pin} {
    variable tone_low
    variable tone_high
    set times [scale $table time]
    set vout [column $table vout]
    set vemf [column $table vemf]
    lassign [window $times $from [expr {1.0 / ($tone_high - $tone_low)}]] start end

    # Check the source at both tones
    foreach tone [list $tone_low $tone_high] {
        check_source [dft $times $vemf $tone $start $end] $tone $pin
    }

    # Measure tones and products
    set levels {}
    foreach tone [list [expr {2 * $tone_low - $tone_high}] $tone_low $tone_high [expr {2 * $tone_high - $tone_low}]] {
        lappend levels [output_dbm [dft $times $vout $tone $start $end]]
    }
    return $levels
}

# Intercepts from two drive levels, with the slopes of the tones and products
# held to 1 and 3 dB/dB on each side.
proc lnameas::two_level_figures {strong weak strong_pin weak_pin} {
    variable slope_tolerance
    set step [expr {double($strong_pin - $weak_pin)}]
    if {!($step >= 1.0)} {
        fail "the strong level must lie at least 1 dB over the weak one, not $strong_pin and $weak_pin dBm"
    }

    # Take both intercepts at each level
    set sides [lmap levels [list $strong $weak] pin [list $strong_pin $weak_pin] {
        lassign $levels low_intermod low_fundamental high_fundamental high_intermod
        iip3_figures $pin $low_fundamental $low_intermod $high_fundamental $high_intermod
    }]

    # Check the slopes and keep the worse level on each side
    set figures [dict create]
    set intercepts {}
    foreach side {low high} fundamental_index [list 1 2] intermod_index [list 0 3] {
        set fundamental_slope [expr {([lindex $strong $fundamental_index] - [lindex $weak $fundamental_index]) / $step}]
        set intermod_slope [expr {([lindex $strong $intermod_index] - [lindex $weak $intermod_index]) / $step}]
        if {abs($fundamental_slope - 1.0) > $slope_tolerance} {
            fail [format "the %s tone rises %.3f dB/dB, not 1" $side $fundamental_slope]
        }
        if {abs($intermod_slope - 3.0) > $slope_tolerance} {
            fail [format "the %s third-order product rises %.3f dB/dB, not 3" $side $intermod_slope]
        }
        set values [lmap one $sides {dict get $one iip3_${side}_dbm}]
        dict set figures iip3_${side}_dbm [lowest $values]
        dict set figures fundamental_slope_$side $fundamental_slope
        dict set figures intermod_slope_$side $intermod_slope
        lappend intercepts {*}$values
    }
    dict merge [dict create iip3_dbm [lowest $intercepts]] $figures
}

proc lnameas::power_figures {table from} {
    variable settle_tolerance
    set times [scale $table time]
    set last [lindex $times end]
    if {$from < [lindex $times 0] || $from >= $last} {
        fail "the window start $from s lies outside the data ([lindex $times 0] to $last s)"
    }
    set power [lmap voltage [column $table vsup] current [column $table isup] {expr {$voltage * $current}}]
    set average [mean $times $power $from $last]
    if {!($average > 0)} {
        fail "the mean supply power $average W is not positive"
    }

    # Refuse a bias that still moves
    set middle [expr {0.5 * ($from + $last)}]
    set early [mean $times $power $from $middle]
    set late [mean $times $power $middle $last]
    if {abs($late - $early) > $settle_tolerance * $average} {
        fail [format "the supply power has not settled: %.4f mW from %.4g to %.4g ns, %.4f mW from there to %.4g ns" \
            [expr {1000.0 * $early}] [expr {$from * 1e9}] [expr {$middle * 1e9}] [expr {1000.0 * $late}] [expr {$last * 1e9}]]
    }
    dict create power_mw [expr {1000.0 * $average}]
}
