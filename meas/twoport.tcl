# LNA two-port figures

# Complex numbers as {re im}

proc lnameas::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc lnameas::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc lnameas::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0} {
        fail "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc lnameas::cconj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc lnameas::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# Two-port stability

proc lnameas::delta {s11 s12 s21 s22} {
    csub [cmul $s11 $s22] [cmul $s12 $s21]
}

proc lnameas::rollett_k {s11 s12 s21 s22} {
    set feedback [cabs [cmul $s12 $s21]]
    if {$feedback == 0} {
        fail "S12 S21 is zero, so K is unbounded"
    }
    set determinant [cabs [delta $s11 $s12 $s21 $s22]]
    expr {(1.0 - [cabs $s11] ** 2 - [cabs $s22] ** 2 + $determinant ** 2) / (2.0 * $feedback)}
}

proc lnameas::mu {s11 s12 s21 s22} {
    set determinant [delta $s11 $s12 $s21 $s22]
    set denominator [expr {[cabs [csub $s22 [cmul $determinant [cconj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0} {
        fail "mu is unbounded"
    }
    expr {(1.0 - [cabs $s11] ** 2) / $denominator}
}

# S-parameter figures

proc lnameas::s21_db_at {table frequency} {
    db20 [cabs [value_at $table S_2_1 $frequency]]
}

proc lnameas::sp_figures {table} {
    variable band
    variable center
    variable stability_range
    variable rejection_frequency
    variable slack
    set file [dict get $table file]
    set frequency [scale $table frequency]
    set s11 [complex_column $table S_1_1]
    set s12 [complex_column $table S_1_2]
    set s21 [complex_column $table S_2_1]
    set s22 [complex_column $table S_2_2]

    # Check the sweep range
    lassign $stability_range start stop
    if {[lindex $frequency 0] > $start + $slack || [lindex $frequency end] < $stop - $slack} {
        fail [format "%s spans %.4g to %.4g GHz, the stability figures need %.4g to %.4g GHz" $file \
            [expr {[lindex $frequency 0] / 1e9}] [expr {[lindex $frequency end] / 1e9}] \
            [expr {$start / 1e9}] [expr {$stop / 1e9}]]
    }

    # Pick the band
    lassign $band low high
    set rows [band_rows $frequency $low $high]
    if {![llength $rows]} {
        fail [format "%s has no row from %.4g to %.4g GHz" $file [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    set s21_band [lmap row $rows {db20 [cabs [lindex $s21 $row]]}]
    set s11_band [lmap row $rows {db20 [cabs [lindex $s11 $row]]}]

    # Sweep the stability factors
    set k {}
    set determinant {}
    set mu_values {}
    foreach a $s11 b $s12 c $s21 d $s22 {
        lappend k [rollett_k $a $b $c $d]
        lappend determinant [cabs [delta $a $b $c $d]]
        lappend mu_values [mu $a $b $c $d]
    }

    # Find the gain peak over the whole sweep
    set magnitudes [lmap value $s21 {cabs $value}]
    set peak [lsearch -exact $magnitudes [highest $magnitudes]]
    set s21_min [lowest $s21_band]

    dict create \
        s21_min_db $s21_min \
        s11_max_db [highest $s11_band] \
        s21_db [s21_db_at $table $center] \
        k_min [lowest $k] \
        delta_max [highest $determinant] \
        mu_min [lowest $mu_values] \
        s21_peak_ghz [expr {[lindex $frequency $peak] / 1e9}] \
        s21_2g45_rejection_db [expr {$s21_min - [s21_db_at $table $rejection_frequency]}]
}

# Noise parameters of ngspice's sp analysis (NF and NFmin in dB, Rn in ohm)
proc lnameas::noise_parameters {table} {
    variable center
    variable pi
    set file [dict get $table file]
    set frequency [scale $table frequency]
    if {[dict get $table rows] != 1 || [row_at $frequency $center] != 0} {
        fail [format "%s must hold one row at %.4g GHz" $file [expr {$center / 1e9}]]
    }
    set nf [lindex [complex_column $table NF] 0 0]
    set nfmin [lindex [complex_column $table NFmin] 0 0]
    set rn [lindex [complex_column $table Rn] 0 0]
    set gamma [lindex [complex_column $table SOpt] 0]
    set magnitude [cabs $gamma]

    # Refuse values that no passive source match can give
    if {!($magnitude < 1.0)} {
        fail "$file: |Gamma_opt| of $magnitude lies outside the unit circle"
    }
    if {!($rn > 0)} {
        fail "$file: Rn of $rn ohm is not positive"
    }
    if {!($nfmin >= 0) || $nf < $nfmin - 1e-6} {
        fail "$file: NFmin of $nfmin dB does not lie between 0 and NF ($nf dB)"
    }
    lassign $gamma re im
    dict create \
        gamma_opt_mag $magnitude \
        gamma_opt_deg [expr {atan2($im, $re) * 180.0 / $pi}] \
        nfmin_db $nfmin \
        rn_ohm $rn
}

proc lnameas::supply_figures {high_table low_table nominal_table} {
    variable center
    set high [s21_db_at $high_table $center]
    set low [s21_db_at $low_table $center]
    set nominal [s21_db_at $nominal_table $center]
    dict create s21_high_db $high s21_nominal_db $nominal s21_low_db $low s21_drop_db [expr {$high - $low}]
}

# Plan budgets

# Frequency at which a magnitude falls through level between rows, walking from
# the peak row in direction -1 or +1. The walk gives "end" at the sweep's end,
# and "rise" where the magnitude turns up again before it falls that far.
proc lnameas::crossing {frequency magnitudes peak direction level} {
    set row $peak
    while {1} {
        set next [expr {$row + $direction}]
        if {$next < 0 || $next >= [llength $magnitudes]} {
            return end
        }
        set here [lindex $magnitudes $row]
        set there [lindex $magnitudes $next]
        if {$there < $level} {
            set weight [expr {($here - $level) / ($here - $there)}]
            set low [lindex $frequency $row]
            return [expr {$low + $weight * ([lindex $frequency $next] - $low)}]
        }
        if {$there > $here} {
            return rise
        }
        set row $next
    }
}

# Local maximum of a magnitude nearest a frequency
proc lnameas::nearest_peak {frequency magnitudes target} {
    set last [expr {[llength $magnitudes] - 1}]
    set best -1
    for {set row 0} {$row <= $last} {incr row} {
        set here [lindex $magnitudes $row]
        if {($row > 0 && [lindex $magnitudes $row-1] > $here) || ($row < $last && [lindex $magnitudes $row+1] > $here)} {
            continue
        }
        if {$best < 0 || abs([lindex $frequency $row] - $target) < abs([lindex $frequency $best] - $target)} {
            set best $row
        }
    }
    return $best
}

# Loaded Q of a node from the -3 dB width of its impedance peak nearest the
# band centre. The centre is the geometric mean of the two points, which a
# parallel RLC tank reads exactly.
#
# Lc1's own self-resonance lifts |Z(c1)| again above the band, so a damped
# tank can turn up before its upper skirt falls 3 dB. That side is then taken
# as the mirror of the other, f0^2 / f, as a tank would show it. The node is
# broader than that, so the figure can only read high. A side that runs to the
# sweep's end is refused.
proc lnameas::peak_q {frequency impedance} {
    variable center
    set magnitudes [lmap value $impedance {cabs $value}]
    set peak [nearest_peak $frequency $magnitudes $center]
    set top [lindex $magnitudes $peak]
    set level [expr {$top / sqrt(2.0)}]
    set peak_frequency [lindex $frequency $peak]
    set below [crossing $frequency $magnitudes $peak -1 $level]
    set above [crossing $frequency $magnitudes $peak 1 $level]
    foreach edge [list $below $above] side {below above} end [list [lindex $frequency 0] [lindex $frequency end]] {
        if {$edge eq "end"} {
            fail [format "the impedance stays within 3 dB of its %.4g GHz peak %s it, up to the sweep's end at %.4g GHz" \
                [expr {$peak_frequency / 1e9}] $side [expr {$end / 1e9}]]
        }
    }
    if {$below eq "rise" && $above eq "rise"} {
        fail [format "the impedance turns up on both sides of its %.4g GHz peak before it falls 3 dB" \
            [expr {$peak_frequency / 1e9}]]
    }
    if {$below eq "rise"} {
        set below [expr {$peak_frequency ** 2 / $above}]
    } elseif {$above eq "rise"} {
        set above [expr {$peak_frequency ** 2 / $below}]
    }
    dict create q [expr {sqrt($below * $above) / ($above - $below)}] \
        frequency $peak_frequency magnitude $top
}

proc lnameas::budget_figures {op_table ac_table} {
    variable center
    variable pi
    set file [dict get $ac_table file]
    set frequency [scale $ac_table frequency]
    set row [row_at $frequency $center]
    if {$row < 0} {
        fail [format "%s has no row at %.4g GHz" $file [expr {$center / 1e9}]]
    }
    set z_c1 [complex_column $ac_table z_c1]
    set z_b1 [complex_column $ac_table z_b1]

    # Take the base capacitance from the reactance alone
    lassign [lindex $z_b1 $row] re im
    if {!($im < 0)} {
        fail "$file: the base of Q1 is not capacitive at the centre (reactance $im ohm)"
    }
    set ctot [expr {-1.0 / (2.0 * $pi * [lindex $frequency $row] * $im)}]

    set tank [peak_q $frequency $z_c1]
    set figures [dict create \
        zc1_ohm [cabs [lindex $z_c1 $row]] \
        zc1_peak_ohm [dict get $tank magnitude] \
        c1_peak_ghz [expr {[dict get $tank frequency] / 1e9}] \
        c1_loaded_q [dict get $tank q] \
        ctot_pf [expr {$ctot * 1e12}]]

    # Read the bias point
    if {[dict get $op_table rows] != 1} {
        fail "[dict get $op_table file] holds [dict get $op_table rows] rows, the bias point needs one"
    }
    foreach {name vector unit} {
        ie_q1_ma ie_q1 1e3
        ie_q2_ma ie_q2 1e3
        rd_drop_v rd_drop 1
        iref1_v iref1_pin 1
        iref2_v iref2_pin 1
    } {
        dict set figures $name [expr {[lindex [column $op_table $vector] 0] * $unit}]
    }
    return $figures
}
