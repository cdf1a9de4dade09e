# LNA measurement package

package require Tcl 8.6
package provide lnameas 1.0

namespace eval lnameas {
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
    variable load_ohms 50.0

    # Frequencies in hertz
    variable center 5.25e9
    variable band {5.15e9 5.35e9}
    variable stability_range {0.5e9 15e9}
    variable tone_low 5.20e9
    variable tone_high 5.25e9

    # Match a frequency to a row within 1 kHz, because wrdata keeps only nine digits
    variable slack 1e3

    # Ask for at least this many samples in every cycle of a DFT bin
    variable samples_per_cycle 20

    # Keep the input power given by -pin within this many dB of the source
    variable pin_tolerance_db 0.2

    # A wearable's own 2.4 GHz radio
    variable rejection_frequency 2.45e9

    # Refuse intercept slopes further than this from 1 and 3 dB/dB
    variable slope_tolerance 0.3

    # Refuse a power window whose halves differ by more than this fraction
    variable settle_tolerance 0.002

    # Allow a transient step this much over the largest step, for rounding in wrdata
    variable step_slack 0.01

    # Hold the model's transient offset and its NF against the transistors
    variable tran_offset_limit_db 0.05
    variable nf_agreement_db 0.3

    variable figures {}
}

# Errors and numbers

proc lnameas::fail {message} {
    return -code error -errorcode LNAMEAS $message
}

proc lnameas::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    scan $text %g value
    if {!($value > -Inf && $value < Inf)} {
        return ""
    }
    return $value
}

proc lnameas::is_number {text} {
    expr {[number $text] ne ""}
}

# Reading wrdata tables

proc lnameas::read_table {path} {
    set name [file tail $path]
    if {![file exists $path]} {
        fail "$path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is not a readable file"
    }
    if {[file size $path] == 0} {
        fail "$path is empty"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Split the header
    set lines [split $text \n]
    set line_number 0
    set header {}
    foreach line $lines {
        incr line_number
        set header [regexp -all -inline {\S+} $line]
        if {[llength $header]} {
            break
        }
    }
    if {![llength $header]} {
        fail "$path holds only blank lines"
    }
    foreach word $header {
        if {[is_number $word]} {
            fail "$name has no header of vector names (ngspice needs set wr_vecnames)"
        }
    }
    set width [llength $header]
    set scale_name [lindex $header 0]
    set names {}
    set kinds [dict create]
    set index 1
    while {$index < $width} {
        set word [lindex $header $index]
        if {$word eq $scale_name} {
            fail "$name repeats its scale $scale_name (ngspice needs set wr_singlescale)"
        }
        if {[dict exists $kinds $word]} {
            fail "$name names $word in more than one place"
        }
        lappend names $word
        if {[lindex $header $index+1] eq $word} {
            dict set kinds $word complex
            incr index 2
        } else {
            dict set kinds $word real
            incr index
        }
    }

    # Read the rows
    set rows 0
    foreach line [lrange $lines $line_number end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            fail "$name line $line_number has [llength $fields] fields, its header has $width"
        }
        set column 0
        foreach field $fields {
            set value [number $field]
            if {$value eq ""} {
                fail "$name line $line_number holds '$field', which is not a finite number"
            }
            lappend data($column) $value
            incr column
        }
        incr rows
    }
    if {$rows == 0} {
        fail "$name has a header and no data"
    }

    # Check the scale
    set scale $data(0)
    set previous [lindex $scale 0]
    foreach value [lrange $scale 1 end] {
        if {$value <= $previous} {
            fail "$name: $scale_name does not increase ($previous then $value)"
        }
        set previous $value
    }

    # Gather the columns
    set columns [dict create]
    set column 1
    foreach word $names {
        if {[dict get $kinds $word] eq "complex"} {
            dict set columns $word [lmap re $data($column) im $data([expr {$column + 1}]) {list $re $im}]
            incr column 2
        } else {
            dict set columns $word $data($column)
            incr column
        }
    }
    dict create file $name rows $rows scale_name $scale_name scale $scale \
        names $names kinds $kinds columns $columns
}

proc lnameas::scale {table expected} {
    if {[dict get $table scale_name] ne $expected} {
        fail "[dict get $table file] has [dict get $table scale_name] as its scale, not $expected"
    }
    dict get $table scale
}

proc lnameas::column {table name} {
    set file [dict get $table file]
    if {$name ni [dict get $table names]} {
        fail "$file has no column $name (it has [join [dict get $table names] {, }])"
    }
    if {[dict get $table kinds $name] ne "real"} {
        fail "$file holds $name as complex, a real column is needed"
    }
    dict get $table columns $name
}

proc lnameas::complex_column {table name} {
    set file [dict get $table file]
    if {$name ni [dict get $table names]} {
        fail "$file has no column $name (it has [join [dict get $table names] {, }])"
    }
    if {[dict get $table kinds $name] ne "complex"} {
        fail "$file holds $name as real, a complex column is needed"
    }
    dict get $table columns $name
}

proc lnameas::matching_columns {table pattern} {
    set names [lsearch -all -inline -glob [dict get $table names] $pattern]
    if {![llength $names]} {
        fail "[dict get $table file] has no column matching $pattern"
    }
    return $names
}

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

proc lnameas::cconj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc lnameas::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# Decibels

proc lnameas::db20 {magnitude} {
    if {!($magnitude > 0)} {
        fail "cannot take dB of magnitude $magnitude"
    }
    expr {20.0 * log10($magnitude)}
}

proc lnameas::db10 {power} {
    if {!($power > 0)} {
        fail "cannot take dB of power $power"
    }
    expr {10.0 * log10($power)}
}

proc lnameas::output_dbm {amplitude} {
    variable load_ohms
    db10 [expr {[cabs $amplitude] ** 2 / (2.0 * $load_ohms) / 1e-3}]
}

proc lnameas::available_dbm {emf_amplitude} {
    variable load_ohms
    db10 [expr {[cabs $emf_amplitude] ** 2 / (8.0 * $load_ohms) / 1e-3}]
}

# Lookup and interpolation

proc lnameas::interpolate {xs values x} {
    if {![llength $xs]} {
        fail "no data to interpolate"
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        fail "$x lies outside the data ($first to $last)"
    }
    set index 0
    foreach upper [lrange $xs 1 end] {
        if {$x < $upper} {
            break
        }
        incr index
    }
    if {$x == [lindex $xs $index]} {
        return [lindex $values $index]
    }
    set lower [lindex $xs $index]
    set upper [lindex $xs $index+1]
    set weight [expr {($x - $lower) / ($upper - $lower)}]
    lmap a [lindex $values $index] b [lindex $values $index+1] {
        expr {$a + $weight * ($b - $a)}
    }
}

proc lnameas::row_at {xs x} {
    variable slack
    set index 0
    foreach value $xs {
        if {abs($value - $x) <= $slack} {
            return $index
        }
        incr index
    }
    return -1
}

proc lnameas::value_at {table name frequency} {
    set xs [scale $table frequency]
    if {[dict exists $table kinds $name] && [dict get $table kinds $name] eq "complex"} {
        set values [complex_column $table $name]
    } else {
        set values [column $table $name]
    }
    set row [row_at $xs $frequency]
    if {$row >= 0} {
        return [lindex $values $row]
    }
    if {[llength $xs] < 2 || $frequency < [lindex $xs 0] || $frequency > [lindex $xs end]} {
        fail [format "%s does not reach %.4g GHz (it spans %.4g to %.4g GHz)" [dict get $table file] \
            [expr {$frequency / 1e9}] [expr {[lindex $xs 0] / 1e9}] [expr {[lindex $xs end] / 1e9}]]
    }
    interpolate $xs $values $frequency
}

proc lnameas::band_rows {xs low high} {
    variable slack
    set rows {}
    set index 0
    foreach value $xs {
        if {$value >= $low - $slack && $value <= $high + $slack} {
            lappend rows $index
        }
        incr index
    }
    return $rows
}

# Completeness of the data

# Refuse a frequency sweep that lacks rows, at its ends or in its middle.
proc lnameas::check_sweep {table start stop points} {
    variable slack
    set file [dict get $table file]
    set frequency [scale $table frequency]
    set rows [dict get $table rows]
    if {$rows != $points} {
        fail [format "%s holds %d rows, the sweep has %d from %.4g to %.4g GHz" \
            $file $rows [expr {int($points)}] [expr {$start / 1e9}] [expr {$stop / 1e9}]]
    }
    if {abs([lindex $frequency 0] - $start) > $slack} {
        fail [format "%s starts at %.6g GHz, the sweep at %.6g GHz" $file \
            [expr {[lindex $frequency 0] / 1e9}] [expr {$start / 1e9}]]
    }
    if {abs([lindex $frequency end] - $stop) > $slack} {
        fail [format "%s ends at %.6g GHz, the sweep at %.6g GHz" $file \
            [expr {[lindex $frequency end] / 1e9}] [expr {$stop / 1e9}]]
    }
}

# Refuse a transient that stops early or skips more than its largest step.
proc lnameas::check_run {table until step} {
    variable step_slack
    set file [dict get $table file]
    set times [scale $table time]
    if {!($step > 0) || !($until > 0)} {
        fail "the run needs a positive stop time and step, not $until s and $step s"
    }
    set last [lindex $times end]
    if {$last < $until - $step_slack * $step} {
        fail [format "%s ends at %.6g ns, the run at %.6g ns" $file [expr {$last * 1e9}] [expr {$until * 1e9}]]
    }
    if {[lindex $times 0] > $step} {
        fail [format "%s starts at %.6g ns, the run at 0" $file [expr {[lindex $times 0] * 1e9}]]
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time - $previous > (1.0 + $step_slack) * $step} {
            fail [format "%s skips from %.6g to %.6g ns, more than the largest step of %.4g ps" \
                $file [expr {$previous * 1e9}] [expr {$time * 1e9}] [expr {$step * 1e12}]]
        }
        set previous $time
    }
}

# Worst-case picking

proc lnameas::lowest {values} {
    if {![llength $values]} {
        fail "no values to pick the lowest from"
    }
    tcl::mathfunc::min {*}$values
}

proc lnameas::highest {values} {
    if {![llength $values]} {
        fail "no values to pick the highest from"
    }
    tcl::mathfunc::max {*}$values
}

proc lnameas::largest_magnitude {values} {
    highest [lmap value $values {expr {abs($value)}}]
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

# Noise figure

proc lnameas::noise_figure_db {inoise source_ohms} {
    variable boltzmann
    variable reference_kelvin
    if {!($source_ohms > 0)} {
        fail "source resistance $source_ohms is not positive"
    }

    # Add the source's own 290 K noise, because the deck keeps the source silent
    db10 [expr {1.0 + $inoise ** 2 / (4.0 * $boltzmann * $reference_kelvin * $source_ohms)}]
}

proc lnameas::noise_figures {table source_ohms} {
    variable center
    set frequency [scale $table frequency]
    set inoise [column $table inoise_spectrum]
    set row [row_at $frequency $center]
    if {$row < 0} {
        fail [format "%s has no row at %.4g GHz" [dict get $table file] [expr {$center / 1e9}]]
    }
    dict create nf_db [noise_figure_db [lindex $inoise $row] $source_ohms]
}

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

# Behavioural model

proc lnameas::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0} {
        fail "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

# Peak incident envelope of a source EMF behind a matched resistance
proc lnameas::incident_peak {emf} {
    expr {[cabs $emf] / 2.0}
}

proc lnameas::envelope_gain {gain k3 x} {
    cmul $gain [csub {1.0 0.0} [cmul $k3 [list [expr {$x * $x}] 0.0]]]
}

# Fit g(x) = g0 (1 - k3 x^2) through a weak and a strong level, each {x gain}.
# The ratio of the two gains cancels any offset that both share, such as the
# transient's own error against the small-signal S21.
proc lnameas::cubic_fit {weak strong} {
    lassign $weak weak_x weak_gain
    lassign $strong strong_x strong_gain
    if {!($weak_x > 0) || !($strong_x > $weak_x)} {
        fail "the fit needs 0 < weak x < strong x, not $weak_x and $strong_x"
    }
    set ratio [cdiv $strong_gain $weak_gain]
    set numerator [csub {1.0 0.0} $ratio]
    set denominator [csub [list [expr {$strong_x ** 2}] 0.0] [cmul $ratio [list [expr {$weak_x ** 2}] 0.0]]]
    set k3 [cdiv $numerator $denominator]
    set small_signal [cdiv $weak_gain [csub {1.0 0.0} [cmul $k3 [list [expr {$weak_x ** 2}] 0.0]]]]
    dict create k3 $k3 small_signal $small_signal
}

proc lnameas::tran_offset_db {small_signal s21} {
    expr {abs([db20 [cabs $small_signal]] - [db20 [cabs $s21]])}
}

# Complex variance of the incident wave of a matched source at 290 K, sampled at fs
proc lnameas::source_noise_variance {fs} {
    variable boltzmann
    variable reference_kelvin
    variable load_ohms
    if {!($fs > 0)} {
        fail "sample rate $fs is not positive"
    }
    expr {2.0 * $boltzmann * $reference_kelvin * $load_ohms * $fs}
}

# Draw complex Gaussian samples {re im} of the given complex variance
proc lnameas::gaussian_samples {count variance seed} {
    variable pi
    if {$count < 1 || !($variance >= 0)} {
        fail "cannot draw $count samples of variance $variance"
    }
    expr {srand($seed)}
    set sigma [expr {sqrt($variance / 2.0)}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set radius [expr {$sigma * sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * $pi * rand()}]
        lappend samples [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }
    return $samples
}

# Tone at an exact bin of complex samples, and the mean power beside it
proc lnameas::tone_fit {samples bin} {
    variable pi
    set count [llength $samples]
    if {$count < 16} {
        fail "$count samples are too few for a tone fit"
    }
    if {$bin < 1 || $bin >= $count} {
        fail "bin $bin lies outside 1 to [expr {$count - 1}]"
    }
    set step [expr {2.0 * $pi * $bin / $count}]
    set sum_re 0.0
    set sum_im 0.0
    set energy 0.0
    set index 0
    foreach sample $samples {
        lassign $sample re im
        set angle [expr {$step * $index}]
        set cosine [expr {cos($angle)}]
        set sine [expr {sin($angle)}]
        set sum_re [expr {$sum_re + $re * $cosine + $im * $sine}]
        set sum_im [expr {$sum_im + $im * $cosine - $re * $sine}]
        set energy [expr {$energy + $re * $re + $im * $im}]
        incr index
    }
    set amplitude [list [expr {$sum_re / $count}] [expr {$sum_im / $count}]]
    set residual [expr {$energy / $count - [cabs $amplitude] ** 2}]
    if {!($residual > 0)} {
        fail "no power lies beside the tone"
    }
    dict create amplitude $amplitude residual $residual
}

proc lnameas::tone_snr_db {samples bin} {
    set fit [tone_fit $samples $bin]
    db10 [expr {[cabs [dict get $fit amplitude]] ** 2 / [dict get $fit residual]}]
}

# Noise figure of a model from its input and output samples around one tone
proc lnameas::model_nf_db {input output bin} {
    if {[llength $input] != [llength $output]} {
        fail "[llength $input] input samples against [llength $output] output samples"
    }
    expr {[tone_snr_db $input $bin] - [tone_snr_db $output $bin]}
}

# Peak incident envelope for an available power in dBm
proc lnameas::incident_for {pin} {
    variable load_ohms
    expr {sqrt(2.0 * $load_ohms * 1e-3 * 10.0 ** ($pin / 10.0))}
}

# Complex tone at an exact bin
proc lnameas::tone_samples {count bin amplitude} {
    variable pi
    set step [expr {2.0 * $pi * $bin / $count}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        lappend samples [list [expr {$amplitude * cos($step * $index)}] [expr {$amplitude * sin($step * $index)}]]
    }
    return $samples
}

proc lnameas::add_samples {first second} {
    if {[llength $first] != [llength $second]} {
        fail "cannot add [llength $first] samples to [llength $second]"
    }
    lmap a $first b $second {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
}

# Mean output over the first input sample, for a constant input
proc lnameas::mean_gain {input output} {
    if {![llength $output] || [llength $input] != [llength $output]} {
        fail "[llength $input] input samples against [llength $output] output samples"
    }
    set sum_re 0.0
    set sum_im 0.0
    foreach y $output {
        set sum_re [expr {$sum_re + [lindex $y 0]}]
        set sum_im [expr {$sum_im + [lindex $y 1]}]
    }
    set count [llength $output]
    cdiv [list [expr {$sum_re / $count}] [expr {$sum_im / $count}]] [lindex $input 0]
}

# Compile the model drive with parameters {NAME value ...}
proc lnameas::compile_model {root target parameters} {
    set overrides {}
    foreach {name value} $parameters {
        if {$name ne "SEED"} {
            set value [format %.10e $value]
        }
        lappend overrides -P model_drive.$name=$value
    }
    set sources [list [file join $root model lna_model.sv] [file join $root benches model_drive.sv]]
    if {[catch {exec iverilog -g2012 {*}$overrides -o $target {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }
}

# Run the compiled model on complex samples and return its output samples
proc lnameas::run_model {program folder name samples} {
    set stimulus [file join $folder $name.in]
    set response [file join $folder $name.out]
    set channel [open $stimulus w]
    foreach sample $samples {
        puts $channel [format "%.12e %.12e" {*}$sample]
    }
    close $channel
    puts "driving the model with [llength $samples] samples ($name)"
    flush stdout
    if {[catch {exec vvp -n $program +stimulus=$stimulus +response=$response \
            >& [file join $folder $name.log]} message]} {
        fail "the model run $name failed: $message; see [file join $folder $name.log]"
    }
    set table [read_table $response]
    set output [lmap re [dict get $table columns y_re] im [dict get $table columns y_im] {list $re $im}]
    if {[llength $output] != [llength $samples]} {
        fail "$response holds [llength $output] samples, the stimulus [llength $samples]"
    }
    return $output
}

# Hold the model's agreement with the transistors
proc lnameas::check_model {figures} {
    variable tran_offset_limit_db
    variable nf_agreement_db
    foreach name {tran_offset_db nf_model_db nf_transistor_db} {
        if {![dict exists $figures $name]} {
            fail "the model check needs $name"
        }
    }
    set offset [dict get $figures tran_offset_db]
    if {!($offset < $tran_offset_limit_db)} {
        fail [format "the transient stands %.4f dB off S21, the fit holds it under %.2f dB" \
            $offset $tran_offset_limit_db]
    }
    set difference [expr {[dict get $figures nf_model_db] - [dict get $figures nf_transistor_db]}]
    if {!(abs($difference) <= $nf_agreement_db)} {
        fail [format "the model's NF of %.3f dB is %.3f dB from the transistors' %.3f dB, more than %.2f dB" \
            [dict get $figures nf_model_db] $difference [dict get $figures nf_transistor_db] $nf_agreement_db]
    }
    return $difference
}

# Command benches

proc lnameas::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run the bench through signoff"
    }
    return $::env($name)
}

# Read a file whole
proc lnameas::slurp {path} {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc lnameas::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write the coils and the lna wrapper without the schematic core
# The extracted core of the run stands in for lna_core.spice.
proc lnameas::wrapper_text {path} {
    set text ""
    set dropped 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> name]} {
            if {[file tail $name] eq "lna_core.spice"} {
                set dropped 1
                continue
            }
            append text "* $name\n" [slurp [file join [file dirname $path] $name]] \n
            continue
        }
        append text $line \n
    }
    if {!$dropped} {
        fail "$path does not include lna_core.spice, so the core would not be replaced"
    }
    return $text
}

# Turn a bench deck into a run deck at this corner
# The header's models, temperature and vdd replace the deck's own.
proc lnameas::write_deck {template wrapper target replacements} {
    set lines [split [slurp $template] \n]
    set title [lindex $lines 0]
    set body ""
    set included 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\.\./spice/lna\.spice\s*$} $line]} {
            append body ".include [environment SIGNOFF_HEADER]\n.include [environment SIGNOFF_NETLIST]\n"
            append body [wrapper_text $wrapper]
            set included 1
            continue
        }
        if {[regexp {^\.param\s+vdd\s*=} $line]} {
            continue
        }
        append body $line \n
    }
    if {!$included} {
        fail "$template does not include ../spice/lna.spice"
    }
    foreach {pattern value} $replacements {
        if {[regsub -all -line $pattern $body $value body] != 1} {
            fail "$template holds no single line matching $pattern"
        }
    }
    write_file $target "$title\n$body"
}

# Run one deck and refuse any error in its log
proc lnameas::run_spice {folder name} {
    set log [file join $folder $name.log]
    puts "running ngspice on $name.sp"
    flush stdout
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $name.sp >& $log} message]} {
        fail "ngspice failed on $name.sp: $message; see $log"
    }
    set found [spice_error [slurp $log]]
    if {$found ne ""} {
        fail "ngspice reported '$found' on $name.sp; see $log"
    }
}

# First line of an ngspice log that makes its results worthless, or nothing
proc lnameas::spice_error {text} {
    set pattern {(?n)^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|^\s*Undefined parameter|Too (few|many) parameters}
    if {[regexp -- $pattern $text found]} {
        return [string trim $found]
    }
    return ""
}

# Read the lines "BENCH CORNER: name=value, ..." that signoff sim prints into a
# dictionary keyed by what stands between the bench and the colon (a corner,
# or a corner and a supply such as "fast_cold vdd=1.32"), each a dictionary of
# figures. Any other line that starts with the bench's name is an error, so no
# figure is lost unseen.
proc lnameas::sim_figures {text bench} {
    if {![regexp {^[a-z][a-z0-9_]*$} $bench]} {
        fail "'$bench' is not a bench name"
    }
    set corners [dict create]
    foreach line [split $text \n] {
        if {![string match "$bench *" $line]} {
            continue
        }
        if {![regexp "^$bench (\[^:\]+): (.+)\$" $line -> corner items]} {
            fail "unparsed line: $line"
        }
        if {[dict exists $corners $corner]} {
            fail "corner $corner is printed twice"
        }
        set values [dict create]
        foreach item [split $items ,] {
            set item [string trim $item]
            if {![regexp {^([a-z][a-z0-9_]*)=(\S+)$} $item -> name value] || ![is_number $value]} {
                fail "unparsed figure '$item' in: $line"
            }
            dict set values $name [number $value]
        }
        dict set corners $corner $values
    }
    if {![dict size $corners]} {
        fail "no line of bench $bench was printed"
    }
    return $corners
}

# Hold figures to bounds. Each bound is {name min max corners}, with an empty
# min or max for none and * for every expected corner. Every corner a bound
# names must print its figure. The result is a list of {corner name value bound met}.
proc lnameas::hold {corners expected bounds} {
    set rows {}
    foreach bound $bounds {
        lassign $bound name low high only
        foreach corner [expr {$only eq "*" ? $expected : $only}] {
            if {![dict exists $corners $corner]} {
                fail "corner $corner was not printed"
            }
            if {![dict exists $corners $corner $name]} {
                fail "corner $corner printed no figure $name"
            }
            set value [dict get $corners $corner $name]
            set met 1
            set text {}
            if {$low ne ""} {
                lappend text "at least $low"
                if {!($value >= $low)} {set met 0}
            }
            if {$high ne ""} {
                lappend text "at most $high"
                if {!($value <= $high)} {set met 0}
            }
            lappend rows [list $corner $name $value [join $text { and }] $met]
        }
    }
    return $rows
}

# Post scripts

proc lnameas::arguments {argv defaults} {
    set options $defaults
    set folder ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {[string match -* $word] && ![is_number $word]} {
            set key [string range $word 1 end]
            if {![dict exists $defaults $key]} {
                set known [lmap option [dict keys $defaults] {string cat - $option}]
                fail "unknown option $word (known: [expr {[llength $known] ? [join $known {, }] : {none}}])"
            }
            if {![llength $argv]} {
                fail "option $word needs a value"
            }
            set argv [lassign $argv value]
            if {![is_number $value]} {
                fail "option $word takes a number, not '$value'"
            }
            dict set options $key [number $value]
        } elseif {$folder eq ""} {
            set folder $word
        } else {
            fail "unexpected argument $word"
        }
    }
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            fail "no data folder: give one or set SIGNOFF_DIR"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {![file isdirectory $folder]} {
        fail "data folder $folder does not exist"
    }
    dict for {key value} $options {
        if {$value eq ""} {
            fail "option -$key is required"
        }
    }
    dict set options folder $folder
    return $options
}

proc lnameas::load {folder file} {
    set table [read_table [file join $folder $file]]
    puts "read $file, [dict get $table rows] rows"
    return $table
}

proc lnameas::figure {name value} {
    variable figures
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "'$name' is not a figure name"
    }
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        fail "$name is not a finite number ($value)"
    }
    lappend figures $name $value
}

proc lnameas::figures {values} {
    dict for {name value} $values {
        figure $name $value
    }
}

# Print the figures only once all of them are known, so that a failure leaves none behind.
proc lnameas::post {bench script} {
    variable figures
    set figures {}
    if {[catch {uplevel #0 $script} message options]} {
        if {[dict get $options -errorcode] ne "LNAMEAS"} {
            puts stderr [dict get $options -errorinfo]
        }
        puts stderr "$bench: $message"
        puts stderr "$bench: no figures printed"
        exit 1
    }
    if {![llength $figures]} {
        puts stderr "$bench: the script gave no figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    exit 0
}
