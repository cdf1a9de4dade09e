# Mixer bench figures

namespace eval lnameas {
    variable mixer_if 5e6

    # Refuse a run whose baseband common mode moves more than this between the window's halves,
    # about 1 % of the RL drop and 0.1 dB of gain
    variable mixer_settle_v 3e-3
}

# Refuse a window in which the servo has not settled
proc lnameas::check_servo_settled {times table start end} {
    variable mixer_settle_v
    set common [lmap single [column $table bbi_p] difference [column $table bb_i] {expr {$single - 0.5 * $difference}}]
    set middle [expr {0.5 * ($start + $end)}]
    set early [mean $times $common $start $middle]
    set late [mean $times $common $middle $end]
    if {abs($late - $early) > $mixer_settle_v} {
        fail [format "the baseband common mode moves %.2f mV within the window, so the servo has not settled" \
            [expr {1e3 * ($late - $early)}]]
    }
}

# Conversion figures of one LO frequency
proc lnameas::conversion_run {table lo if start end} {
    set times [scale $table time]
    check_servo_settled $times $table $start $end
    set rf [expr {$lo + $if}]
    lassign [tone_phasors $times [column $table rfin] [list $rf $lo] $start $end] rf_phasor lo_phasor
    set emf_phasor [lindex [tone_phasors $times [column $table emf] [list $rf] $start $end] 0]
    lassign [tone_phasors $times [column $table bb_i] [list $if] $start $end] i_phasor
    lassign [tone_phasors $times [column $table bb_q] [list $if] $start $end] q_phasor
    set balance [iq_balance $i_phasor $q_phasor]

    # Reflection from the incident half of the emf
    set incident [cmul $emf_phasor {0.5 0.0}]
    set reflection [cdiv [csub $rf_phasor $incident] $incident]

    dict create \
        cg_i_db [conversion_gain_db $rf_phasor $i_phasor] \
        cg_q_db [conversion_gain_db $rf_phasor $q_phasor] \
        iq_gain_db [dict get $balance gain_db] \
        iq_phase_deg [dict get $balance phase_error_deg] \
        lo_leak_dbm [output_dbm $lo_phasor] \
        s11_db [db20 [cabs $reflection]] \
        vce_min_v [lowest [list [window_low $times [column $table vce_i] $start $end] \
            [window_low $times [column $table vce_q] $start $end]]] \
        supply_ma [expr {1e3 * [mean $times [column $table supply] $start $end]}] \
        ripple_lo_mv [expr {1e3 * [lindex [ripple_amplitudes $times [column $table bbi_p] [list $lo] $start $end] 0]}] \
        ripple_2lo_mv [expr {1e3 * [lindex [ripple_amplitudes $times [column $table bbi_p] [list [expr {2 * $lo}]] $start $end] 0]}]
}

# Worst of the LO frequencies, and the power at the middle one
proc lnameas::conversion_figures {runs vdd} {
    set gains {}
    set leaks {}
    set headroom {}
    set balance {}
    foreach {lo figures} $runs {
        lappend gains [dict get $figures cg_i_db] [dict get $figures cg_q_db]
        lappend leaks [dict get $figures lo_leak_dbm]
        lappend headroom [dict get $figures vce_min_v]
        lappend balance [dict get $figures iq_gain_db] [dict get $figures iq_phase_deg]
    }
    set result [dict create \
        cg_min_db [lowest $gains] \
        lo_leak_dbm [highest $leaks] \
        vce_min_v [lowest $headroom] \
        iq_gain_db [largest_magnitude [lmap {g p} $balance {set g}]] \
        iq_phase_deg [largest_magnitude [lmap {g p} $balance {set p}]]]
    foreach {lo figures} $runs {
        set tag [format %.0f [expr {$lo / 1e7}]]
        dict set result cg_${tag}_db [lowest [list [dict get $figures cg_i_db] [dict get $figures cg_q_db]]]
        dict set result s11_tran_${tag}_db [dict get $figures s11_db]
        dict set result ripple_lo_${tag}_mv [dict get $figures ripple_lo_mv]
        dict set result ripple_2lo_${tag}_mv [dict get $figures ripple_2lo_mv]
        dict set result power_${tag}_mw [expr {$vdd * [dict get $figures supply_ma]}]
    }

    # Take the power at the band centre
    if {![dict exists $result power_525_mw]} {
        fail "no run at 5.25 GHz to take the power from"
    }
    dict set result power_mw [dict get $result power_525_mw]
    return $result
}

# I/Q balance of one run, as magnitudes for the rows
proc lnameas::iq_figures {table if start end} {
    set times [scale $table time]
    check_servo_settled $times $table $start $end
    lassign [tone_phasors $times [column $table bb_i] [list $if] $start $end] i_phasor
    lassign [tone_phasors $times [column $table bb_q] [list $if] $start $end] q_phasor
    set balance [iq_balance $i_phasor $q_phasor]
    dict create \
        iq_gain_db [expr {abs([dict get $balance gain_db])}] \
        iq_phase_deg [expr {abs([dict get $balance phase_error_deg])}] \
        iq_gain_signed_db [dict get $balance gain_db] \
        iq_phase_signed_deg [dict get $balance phase_error_deg]
}

# Intercept from the two-tone windows and compression from the single-tone ones
proc lnameas::mixer_large_figures {table lo weak_window strong_window sweep_windows sweep_levels} {
    set times [scale $table time]
    set baseband [column $table bb_i]
    set emf [column $table emf]
    set f1 [expr {$lo + 5e6}]
    set f2 [expr {$lo + 7.5e6}]

    # Take the available power of each tone from the source
    set levels {}
    set pins {}
    foreach window [list $weak_window $strong_window] {
        lassign $window start end
        lassign [tone_phasors $times $emf [list $f1 $f2] $start $end] first second
        lappend pins [available_dbm $first]
        if {abs([available_dbm $second] - [available_dbm $first]) > 0.05} {
            fail "the two tones differ in level at [expr {$start * 1e9}] ns"
        }
        lappend levels [product_levels_dbm [two_tone_products $times $baseband 5e6 7.5e6 $start $end]]
    }
    lassign $levels weak strong
    lassign $pins weak_pin strong_pin
    set figures [two_level_figures $strong $weak $strong_pin $weak_pin]

    # Gain of the single tone at each level
    set single [expr {$lo + 25e6}]
    set gains {}
    set pins {}
    if {[llength $sweep_windows] != [llength $sweep_levels]} {
        fail "the sweep has [llength $sweep_windows] windows for [llength $sweep_levels] levels"
    }
    foreach window $sweep_windows level $sweep_levels {
        lassign $window start end
        set source [lindex [tone_phasors $times $emf [list $single] $start $end] 0]
        set output [lindex [tone_phasors $times $baseband [list 25e6] $start $end] 0]
        if {abs([available_dbm $source] - $level) > 0.2} {
            fail [format "the single tone is at %.2f dBm from %.4g ns, not %.2f dBm" \
                [available_dbm $source] [expr {$start * 1e9}] $level]
        }
        lappend pins [available_dbm $source]
        lappend gains [db20 [expr {[cabs $output] / [cabs $source]}]]
    }
    set compression [compression_point_dbm $pins $gains [lindex $gains 0]]
    dict set figures p1db_dbm [dict get $compression value]
    dict set figures p1db_lower_bound [expr {[dict get $compression bound] eq "lower"}]
    foreach pin $pins gain $gains {
        dict set figures drop_[format %.0f [expr {-$pin}]]_db [expr {[lindex $gains 0] - $gain}]
    }
    return $figures
}

# DSB noise figure from the held states and the transient's gain and crossings
proc lnameas::mixer_noise_figures {transient split plus minus crossing off lo if start end} {
    variable boltzmann
    variable reference_kelvin
    variable load_ohms
    set times [scale $transient time]
    set rf [expr {$lo + $if}]

    # Gain from the source emf to the differential baseband
    set emf [lindex [tone_phasors $times [column $transient emf] [list $rf] $start $end] 0]
    check_servo_settled $times $transient $start $end
    set baseband [lindex [tone_phasors $times [column $transient bb_i] [list $if] $start $end] 0]
    set gain [expr {[cabs $baseband] / [cabs $emf]}]

    # Crossing width where the minor switch carries a tenth of the current
    set width [crossing_width [dict get $split scale] [column $split bb_i] 0.1]

    # Refuse a split sweep that stopped short of the gate swing, since the split is
    # normalised to its last point and an aborted DC sweep reads as a narrow crossing
    set differences [dict get $split scale]
    set gate [column $transient gate_p]
    set swing [expr {[highest [window_values $times $gate $start $end]] - [window_low $times $gate $start $end]}]
    if {!([lindex $differences end] > $swing - ([lindex $differences end] - [lindex $differences end-1]))} {
        fail [format "the split sweep stops at %.4g V, short of the gate swing of %.4g V" [lindex $differences end] $swing]
    }

    set fractions [gate_state_fractions $times [column $transient gate_p] [column $transient gate_n] \
        $width [expr {1.0 / $lo}] $start $end]

    # Held states, with the silent source's 290 K noise added back
    set source [expr {4.0 * $boltzmann * $reference_kelvin * $load_ohms}]
    set on [expr {0.5 * ([lindex [column $plus inoise_spectrum] 0] ** 2 + [lindex [column $minus inoise_spectrum] 0] ** 2)}]
    set inoise_on [expr {sqrt($on + $source)}]
    set noise_crossing [lindex [column $crossing onoise_spectrum] 0]
    set noise_off [lindex [column $off onoise_spectrum] 0]

    dict create \
        nf_dsb_db [mixer_nf_db $gain $inoise_on $noise_crossing $noise_off [dict get $fractions crossing] $load_ohms] \
        nf_rf_on_db [db10 [expr {$inoise_on ** 2 / $source}]] \
        gain_emf_db [db20 $gain] \
        crossing_width_v $width \
        crossing_fraction [dict get $fractions crossing] \
        noise_crossing_nv [expr {1e9 * $noise_crossing}] \
        noise_off_nv [expr {1e9 * $noise_off}] \
        vce_min_v [lowest [list [window_low $times [column $transient vce_i] $start $end] \
            [window_low $times [column $transient vce_q] $start $end]]]
}

# Largest magnitude of every column matching a pattern, over phases of the run
proc lnameas::phase_peaks {table pattern phases} {
    set times [scale $table time]
    set names [matching_columns $table $pattern]
    set result {}
    foreach {phase start end} $phases {
        check_window $times $start $end
        set worst 0.0
        set where ""
        foreach name $names {
            set peak [window_peak $times [column $table $name] $start $end]
            if {$peak > $worst} {
                set worst $peak
                set where $name
            }
        }
        dict set result $phase [list $worst $where]
    }
    return $result
}

# Mean supply current over the second half of a transient, refused while it still moves
proc lnameas::idle_current_figures {table} {
    variable settle_tolerance
    set times [scale $table time]
    set supply [column $table supply]
    set first [lindex $times 0]
    set last [lindex $times end]
    set middle [expr {0.5 * ($first + $last)}]
    set quarter [expr {0.75 * $first + 0.25 * $last}]
    set early [mean $times $supply $quarter $middle]
    set late [mean $times $supply $middle $last]
    if {abs($late - $early) > 0.05 * abs($late) + 1e-9} {
        fail [format "the idle current still moves: %.4g uA, then %.4g uA" [expr {1e6 * $early}] [expr {1e6 * $late}]]
    }
    dict create off_ua [expr {1e6 * $late}]
}

# Highest S11 over the held states, and the baseband bandwidth
proc lnameas::mixer_sp_figures {states baseband} {
    set worst {}
    set figures {}
    foreach {state table} $states {
        set values [lmap gamma [complex_column $table gamma] {db20 [cabs $gamma]}]
        dict set figures s11_${state}_db [highest $values]
        lappend worst [highest $values]
    }
    dict set figures s11_max_db [highest $worst]
    set frequencies [scale $baseband frequency]
    set magnitudes [lmap z [complex_column $baseband zbb] {cabs $z}]
    dict set figures bb_bw_mhz [expr {[baseband_bandwidth $frequencies $magnitudes] / 1e6}]
    return $figures
}

# Phase margin of a broken loop, at its first unity crossing
proc lnameas::phase_margin_deg {frequencies loop} {
    variable pi
    set magnitudes [lmap value $loop {db20 [cabs $value]}]
    if {!([lindex $magnitudes 0] > 0)} {
        fail [format "the loop gain starts at %.2f dB, below unity" [lindex $magnitudes 0]]
    }

    # Refuse a first point more than 90 degrees from zero phase, where an inverted
    # loop would otherwise read a margin of more than 180 degrees
    lassign [lindex $loop 0] re im
    if {!($re > 0)} {
        fail [format "the loop gain starts at a phase of %.1f degrees, so the loop feeds back positively or the sweep starts above its poles" \
            [expr {atan2($im, $re) * 180.0 / $pi}]]
    }
    set index 0
    foreach magnitude $magnitudes {
        if {$magnitude <= 0} {
            break
        }
        incr index
    }
    if {$index == [llength $magnitudes]} {
        fail "the loop gain never falls to unity within the sweep"
    }

    # Unwrap the phase up to the crossing
    set phases {}
    set offset 0.0
    set previous {}
    foreach value [lrange $loop 0 $index] {
        lassign $value re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi + $offset}]
        if {$previous ne "" && $phase - $previous > 180} {
            set offset [expr {$offset - 360}]
            set phase [expr {$phase - 360}]
        } elseif {$previous ne "" && $previous - $phase > 180} {
            set offset [expr {$offset + 360}]
            set phase [expr {$phase + 360}]
        }
        lappend phases $phase
        set previous $phase
    }
    set pair [lreverse [lrange $magnitudes $index-1 $index]]
    set crossing [interpolate $pair [lreverse [lrange $frequencies $index-1 $index]] 0.0]
    set phase [interpolate $pair [lreverse [lrange $phases end-1 end]] 0.0]
    dict create unity_mhz [expr {$crossing / 1e6}] phase_margin_deg [expr {180.0 + $phase}] \
        dc_gain_db [lindex $magnitudes 0]
}

# Error of each CB current against its servo's target at the end of the start-up
proc lnameas::startup_figures {table} {
    set times [scale $table time]
    set last [lindex $times end]
    set start [expr {$last - 0.2e-6}]
    set target [mean $times [column $table target] $start $last]
    if {!($target > 0.05)} {
        fail [format "the reference drop is %.4f V at the end of the ramp, so the reference did not start" $target]
    }
    set errors {}
    foreach path {i q} {
        set drop [mean $times [column $table drop_$path] $start $last]
        lappend errors [expr {100.0 * ($drop - $target) / $target}]
    }
    dict create startup_error_pct [largest_magnitude $errors] \
        startup_error_i_pct [lindex $errors 0] startup_error_q_pct [lindex $errors 1]
}
