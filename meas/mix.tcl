# Mixer reductions

namespace eval lnameas {
    # Hold a window to a whole number of periods within this fraction of a cycle
    variable period_slack 1e-6

    variable bandwidth_drop_db 3.0
    variable peaking_limit_db 1.0
    variable compression_db 1.0
    variable expansion_limit_db 0.2

    # Accept an input noise this fraction below the source's own 4kT0Rs
    variable source_noise_slack 0.01

    # Let a DC sweep's split fall by this fraction of its end value, for the solver's tolerance
    variable split_slack 1e-6
}

# Input checks

proc lnameas::finite {value} {
    expr {[string is double -strict $value] && $value > -Inf && $value < Inf}
}

proc lnameas::check_number {value name} {
    if {![finite $value]} {
        fail "$name is not a finite number ('$value')"
    }
    return $value
}

proc lnameas::check_numbers {values name} {
    if {![llength $values]} {
        fail "$name holds no values"
    }
    set index 0
    foreach value $values {
        if {![finite $value]} {
            fail "$name value $index is not a finite number ('$value')"
        }
        incr index
    }
}

proc lnameas::check_rising {values name} {
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {!($value > $previous)} {
            fail "$name does not rise ($previous then $value)"
        }
        set previous $value
    }
}

proc lnameas::check_samples {times values name} {
    if {![llength $times] || ![llength $values]} {
        fail "$name holds no samples"
    }
    if {[llength $times] != [llength $values]} {
        fail "$name holds [llength $values] samples against [llength $times] times"
    }
    if {[llength $times] < 2} {
        fail "$name holds a single sample"
    }
    check_numbers $times time
    check_numbers $values $name
    check_rising $times time
}

proc lnameas::check_phasor {phasor name} {
    if {[llength $phasor] != 2} {
        fail "$name is not a complex value {re im} ('$phasor')"
    }
    foreach part $phasor {
        check_number $part $name
    }
}

proc lnameas::check_window {times start end} {
    check_number $start "window start"
    check_number $end "window end"
    if {!($end > $start)} {
        fail "the window ends at $end s, not after its start at $start s"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $end > $last} {
        fail "the window from $start to $end s lies outside the data ($first to $last s)"
    }
}

# Count the whole periods in a window
proc lnameas::whole_periods {start end frequency} {
    variable period_slack
    set cycles [expr {($end - $start) * $frequency}]
    set count [expr {round($cycles)}]
    if {$count < 1 || abs($cycles - $count) > $period_slack} {
        fail [format "the window from %.6g to %.6g ns holds %.7f periods of %.6g MHz, not a whole number" \
            [expr {$start * 1e9}] [expr {$end * 1e9}] $cycles [expr {$frequency / 1e6}]]
    }
    return $count
}

# Tones

proc lnameas::tone_phasors {times values frequencies start end} {
    check_samples $times $values values
    check_window $times $start $end
    check_numbers $frequencies "tone frequencies"
    foreach frequency $frequencies {
        if {!($frequency > 0)} {
            fail "tone frequency $frequency is not positive"
        }
        whole_periods $start $end $frequency
    }

    # Take the highest tone first, since it sets the sampling the DFT asks for
    foreach index [lsort -real -decreasing -indices $frequencies] {
        set phasors($index) [dft $times $values [lindex $frequencies $index] $start $end]
    }
    lmap index [lsort -integer [array names phasors]] {set phasors($index)}
}

proc lnameas::ripple_amplitudes {times values frequencies start end} {
    lmap phasor [tone_phasors $times $values $frequencies $start $end] {cabs $phasor}
}

# Compare the tone over two parts of the window, each of whole periods, and
# return the phasor over the whole window. Every other tone in the data must
# also complete whole periods in each part, or it leaks into the comparison.
proc lnameas::settled_tone {times values frequency start end tolerance_db} {
    check_number $tolerance_db "settling tolerance"
    if {$tolerance_db < 0} {
        fail "settling tolerance $tolerance_db dB is negative"
    }
    set phasor [lindex [tone_phasors $times $values [list $frequency] $start $end] 0]
    set count [whole_periods $start $end $frequency]
    if {$count < 2} {
        fail [format "the window holds one period of %.6g MHz, and settling needs two" [expr {$frequency / 1e6}]]
    }

    # Split at the middle period
    set middle [expr {$start + ($count / 2) / double($frequency)}]
    set amplitudes [lmap {from to} [list $start $middle $middle $end] {
        cabs [dft $times $values $frequency $from $to]
    }]
    lassign $amplitudes early late
    if {!($early > 0) || !($late > 0)} {
        fail [format "no tone at %.6g MHz in one half of the window" [expr {$frequency / 1e6}]]
    }
    set change [expr {abs([db20 $late] - [db20 $early])}]
    if {$change > $tolerance_db} {
        fail [format "unsettled: the tone at %.6g MHz is %.6g V over the first half of the window and %.6g V over the second, %.4f dB apart, more than %.4g dB" \
            [expr {$frequency / 1e6}] $early $late $change $tolerance_db]
    }
    return $phasor
}

proc lnameas::conversion_gain_db {rf_phasor baseband_phasor} {
    check_phasor $rf_phasor "RF phasor"
    check_phasor $baseband_phasor "baseband phasor"
    set rf [cabs $rf_phasor]
    if {$rf == 0} {
        fail "the RF phasor is zero, so the conversion gain is unbounded"
    }
    db20 [expr {[cabs $baseband_phasor] / $rf}]
}

proc lnameas::wrap_degrees {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        return [expr {$angle - 360.0}]
    }
    if {$angle <= -180.0} {
        return [expr {$angle + 360.0}]
    }
    return $angle
}

# The LO's I leads its Q by 90 degrees and the RF tone lies above the LO, so
# a perfect Q baseband tone leads the I tone by 90 degrees.
proc lnameas::iq_balance {i_phasor q_phasor} {
    variable pi
    check_phasor $i_phasor "I phasor"
    check_phasor $q_phasor "Q phasor"
    foreach phasor [list $i_phasor $q_phasor] name {I Q} {
        if {[cabs $phasor] == 0} {
            fail "the $name phasor is zero, so it has no phase"
        }
    }
    lassign $i_phasor i_re i_im
    lassign $q_phasor q_re q_im
    set lead [expr {(atan2($q_im, $q_re) - atan2($i_im, $i_re)) * 180.0 / $pi}]
    dict create gain_db [expr {[db20 [cabs $i_phasor]] - [db20 [cabs $q_phasor]]}] \
        phase_error_deg [wrap_degrees [expr {$lead - 90.0}]]
}

# Baseband response

proc lnameas::baseband_bandwidth {frequencies magnitudes} {
    variable bandwidth_drop_db
    variable peaking_limit_db
    check_numbers $frequencies frequencies
    check_numbers $magnitudes magnitudes
    if {[llength $frequencies] != [llength $magnitudes]} {
        fail "the response holds [llength $magnitudes] magnitudes against [llength $frequencies] frequencies"
    }
    if {[llength $frequencies] < 3} {
        fail "the response holds [llength $frequencies] points, at least 3 are needed"
    }
    if {!([lindex $frequencies 0] > 0)} {
        fail "the response starts at [lindex $frequencies 0] Hz, not above zero"
    }
    check_rising $frequencies frequencies
    foreach magnitude $magnitudes {
        if {!($magnitude > 0)} {
            fail "the response holds magnitude $magnitude, not above zero"
        }
    }

    # Find the first point past the drop
    set levels [lmap magnitude $magnitudes {db20 $magnitude}]
    set reference [lindex $levels 0]
    set index 0
    foreach frequency $frequencies level $levels {
        if {$level - $reference > $peaking_limit_db} {
            fail [format "the response peaks %.3f dB over its first value at %.6g MHz, more than %.4g dB" \
                [expr {$level - $reference}] [expr {$frequency / 1e6}] $peaking_limit_db]
        }
        if {$reference - $level >= $bandwidth_drop_db} {
            break
        }
        incr index
    }
    if {$index == [llength $frequencies]} {
        fail [format "the response never falls %.4g dB (it is %.3f dB down at %.6g MHz)" \
            $bandwidth_drop_db [expr {$reference - [lindex $levels end]}] [expr {[lindex $frequencies end] / 1e6}]]
    }

    # Interpolate dB against log frequency
    set below [list [lindex $levels $index] [lindex $levels $index-1]]
    set logs [list [expr {log([lindex $frequencies $index])}] [expr {log([lindex $frequencies $index-1])}]]
    expr {exp([interpolate $below $logs [expr {$reference - $bandwidth_drop_db}]])}
}

# Linearity

proc lnameas::two_tone_products {times values f1 f2 start end} {
    check_number $f1 "first tone"
    check_number $f2 "second tone"
    if {$f1 == $f2} {
        fail "the two tones are both at $f1 Hz"
    }
    set low [expr {min($f1, $f2)}]
    set high [expr {max($f1, $f2)}]
    set lower_product [expr {2.0 * $low - $high}]
    if {!($lower_product > 0)} {
        fail [format "the lower product 2 f1 - f2 falls at %.6g MHz, not above zero" [expr {$lower_product / 1e6}]]
    }
    set frequencies [list $low $high $lower_product [expr {2.0 * $high - $low}]]
    set amplitudes [ripple_amplitudes $times $values $frequencies $start $end]
    foreach name {fundamental_low fundamental_high intermod_low intermod_high} amplitude $amplitudes {
        dict set products $name $amplitude
    }
    return $products
}

# Levels for two_level_figures, as {low_intermod low_fundamental high_fundamental high_intermod}.
# The baseband amplitudes are taken as dBm into load_ohms. Any fixed resistance
# would do, because the intercept uses only the difference of two levels.
proc lnameas::product_levels_dbm {products} {
    lmap name {intermod_low fundamental_low fundamental_high intermod_high} {
        if {![dict exists $products $name]} {
            fail "the products hold no $name"
        }
        set amplitude [check_number [dict get $products $name] $name]
        output_dbm [list $amplitude 0.0]
    }
}

# Return the input level at 1 dB of compression as {value dBm bound exact}, or,
# where the gain never drops that far, the highest level as {value dBm bound lower}
proc lnameas::compression_point_dbm {levels_dbm gains_db small_signal_db} {
    variable compression_db
    variable expansion_limit_db
    check_numbers $levels_dbm levels
    check_numbers $gains_db gains
    check_number $small_signal_db "small-signal gain"
    if {[llength $levels_dbm] != [llength $gains_db]} {
        fail "the sweep holds [llength $gains_db] gains against [llength $levels_dbm] levels"
    }
    if {[llength $levels_dbm] < 2} {
        fail "the sweep holds a single level"
    }
    check_rising $levels_dbm levels

    # Refuse expansion
    foreach level $levels_dbm gain $gains_db {
        if {$gain - $small_signal_db > $expansion_limit_db} {
            fail [format "the gain rises %.3f dB over the small-signal gain at %.2f dBm, more than %.4g dB" \
                [expr {$gain - $small_signal_db}] $level $expansion_limit_db]
        }
    }

    # Find the first compressed level
    set drops [lmap gain $gains_db {expr {$small_signal_db - $gain}}]
    set index 0
    foreach drop $drops {
        if {$drop >= $compression_db} {
            break
        }
        incr index
    }
    if {$index == [llength $drops]} {
        return [dict create value [lindex $levels_dbm end] bound lower]
    }
    if {$index == 0} {
        fail [format "the gain is already %.3f dB down at the lowest level of %.2f dBm" [lindex $drops 0] [lindex $levels_dbm 0]]
    }
    set value [interpolate [lrange $drops $index-1 $index] [lrange $levels_dbm $index-1 $index] $compression_db]
    dict create value $value bound exact
}

# LO crossing

# Gate difference at which the minor switch carries fraction of the path's
# current. The split is normalised to its value at the largest difference, so
# the sweep must reach well past the crossing: one that gets there only at its
# last point is refused.
proc lnameas::crossing_width {differences splits fraction} {
    variable split_slack
    check_numbers $differences differences
    check_numbers $splits splits
    check_number $fraction fraction
    if {[llength $differences] != [llength $splits]} {
        fail "the sweep holds [llength $splits] splits against [llength $differences] differences"
    }
    if {[llength $differences] < 3} {
        fail "the sweep holds [llength $differences] points, at least 3 are needed"
    }
    if {!($fraction > 0 && $fraction < 0.5)} {
        fail "fraction $fraction lies outside 0 to 0.5"
    }
    if {[lindex $differences 0] < 0} {
        fail "the sweep starts at [lindex $differences 0] V, below zero"
    }
    check_rising $differences differences
    set full [lindex $splits end]
    if {$full == 0} {
        fail "the split is zero at the largest difference"
    }

    # Normalise and check monotonicity
    set normalised [lmap split $splits {expr {$split / $full}}]
    set previous [lindex $normalised 0]
    foreach difference [lrange $differences 1 end] split [lrange $normalised 1 end] {
        if {$split < $previous - $split_slack} {
            fail [format "the split falls from %.6g to %.6g at %.6g V" $previous $split $difference]
        }
        set previous $split
    }

    # Find where the minor share falls to fraction
    set shares [lmap split $normalised {expr {0.5 * (1.0 - $split)}}]
    set index 0
    foreach share $shares {
        if {$share <= $fraction} {
            break
        }
        incr index
    }
    if {$index == 0} {
        fail [format "the minor switch carries %.4g of the current at the first point, already at most %.4g" [lindex $shares 0] $fraction]
    }
    if {$index >= [llength $shares] - 1} {
        fail [format "the sweep never gets the minor switch down to %.4g of the current before its last point (%.4g at %.6g V)" \
            $fraction [lindex $shares end-1] [lindex $differences end-1]]
    }
    interpolate [list [lindex $shares $index] [lindex $shares $index-1]] \
        [list [lindex $differences $index] [lindex $differences $index-1]] $fraction
}

proc lnameas::gate_state_fractions {times gate_plus gate_minus width period start end} {
    variable samples_per_cycle
    check_samples $times $gate_plus gate_plus
    check_samples $times $gate_minus gate_minus
    check_number $width width
    check_number $period period
    if {!($width > 0)} {
        fail "width $width V is not positive"
    }
    if {!($period > 0)} {
        fail "period $period s is not positive"
    }
    check_window $times $start $end
    set count [whole_periods $start $end [expr {1.0 / $period}]]
    set difference [lmap plus $gate_plus minus $gate_minus {expr {$plus - $minus}}]
    lassign [clip $times $difference $start $end] clipped_times clipped
    if {[llength $clipped_times] < $samples_per_cycle * $count} {
        fail "too few points: [llength $clipped_times] samples over $count LO periods"
    }

    # Time each side, linear within a step
    set plus_time 0.0
    set minus_time 0.0
    for {set index 1} {$index < [llength $clipped_times]} {incr index} {
        set t1 [lindex $clipped_times $index-1]
        set t2 [lindex $clipped_times $index]
        set v1 [lindex $clipped $index-1]
        set v2 [lindex $clipped $index]
        set plus_time [expr {$plus_time + [span [positive_part $t1 $t2 [expr {$v1 - $width}] [expr {$v2 - $width}]]]}]
        set minus_time [expr {$minus_time + [span [positive_part $t1 $t2 [expr {-$v1 - $width}] [expr {-$v2 - $width}]]]}]
    }
    set total [expr {$end - $start}]
    set plus [expr {$plus_time / $total}]
    set minus [expr {$minus_time / $total}]
    dict create plus $plus minus $minus crossing [expr {1.0 - $plus - $minus}]
}

# Noise

# DSB noise figure. Noise from both sidebands reaches the baseband through the
# conversion gain, and the noise made at baseband is weighted by the time the
# LO spends at the crossing and away from it. inoise_on includes the source's
# own 4kT0Rs, and every density is in V/sqrt(Hz).
proc lnameas::mixer_nf_db {gain inoise_on noise_crossing noise_off crossing_fraction source_ohms} {
    variable boltzmann
    variable reference_kelvin
    variable source_noise_slack
    foreach name {gain inoise_on noise_crossing noise_off crossing_fraction source_ohms} {
        check_number [set $name] $name
        if {[set $name] < 0} {
            fail "$name [set $name] is negative"
        }
    }
    if {$gain == 0 || $source_ohms == 0} {
        fail "the gain and the source resistance must be above zero, not $gain and $source_ohms"
    }
    if {$crossing_fraction > 1} {
        fail "crossing_fraction $crossing_fraction is more than 1"
    }
    set source [expr {4.0 * $boltzmann * $reference_kelvin * $source_ohms}]
    if {$inoise_on ** 2 < (1.0 - $source_noise_slack) * $source} {
        fail [format "inoise_on of %.4g V/sqrt(Hz) lies below the source's own %.4g V/sqrt(Hz), so the source was silent" \
            $inoise_on [expr {sqrt($source)}]]
    }
    set converted [expr {2.0 * $gain ** 2}]
    set baseband [expr {$crossing_fraction * $noise_crossing ** 2 + (1.0 - $crossing_fraction) * $noise_off ** 2}]
    db10 [expr {($converted * $inoise_on ** 2 + $baseband) / ($converted * $source)}]
}
