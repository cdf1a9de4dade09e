# Transient noise reductions

namespace eval lnameas {
    # Refuse a band density resting on fewer averages than this
    variable least_averages 10
}

# Figures printed by a post script

proc lnameas::read_figures {path names} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is not a readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Take every line of the form name = value, and refuse a malformed one
    set figures [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![string match "* = *" $line]} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
            fail "[file tail $path] line $line_number is not a figure: '$line'"
        }
        if {![is_number $value]} {
            fail "[file tail $path] gives $name as '$value', which is not a finite number"
        }
        if {[dict exists $figures $name]} {
            fail "[file tail $path] gives $name twice"
        }
        dict set figures $name [number $value]
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "[file tail $path] gives no $name"
        }
        dict set result $name [dict get $figures $name]
    }
    return $result
}

proc lnameas::write_figures {path figures} {
    set channel [open $path w]
    dict for {name value} $figures {
        puts $channel [format "%s = %.10g" $name $value]
    }
    close $channel
}

# Generator sizes

# Densities of the seeded generators from the held-state figures of mix_noise.
# The on-state input noise comes back from its noise figure, which counts the
# source's own 4kT0Rs, so it already holds the source's part.
proc lnameas::noise_generator_sizes {estimate} {
    variable boltzmann
    variable reference_kelvin
    variable load_ohms
    foreach name {nf_rf_on_db noise_off_nv noise_crossing_nv crossing_width_v} {
        if {![dict exists $estimate $name]} {
            fail "the estimate gives no $name"
        }
        set $name [check_number [dict get $estimate $name] $name]
    }
    if {$nf_rf_on_db < 0} {
        fail "nf_rf_on_db $nf_rf_on_db is below 0 dB, so the source's own noise is missing"
    }
    foreach name {noise_off_nv noise_crossing_nv crossing_width_v} {
        if {!([set $name] > 0)} {
            fail "$name [set $name] is not above zero"
        }
    }
    set source [expr {4.0 * $boltzmann * $reference_kelvin * $load_ohms}]
    dict create \
        rf_density [expr {sqrt($source * 10.0 ** ($nf_rf_on_db / 10.0))}] \
        off_density [expr {1e-9 * $noise_off_nv}] \
        crossing_density [expr {1e-9 * $noise_crossing_nv}] \
        crossing_width $crossing_width_v
}

proc lnameas::write_noise_sizes {path sizes} {
    set channel [open $path w]
    puts $channel "* Generator densities, written by benches/post/mix_noise_tran.tcl from the mix_noise run"
    foreach name {rf_density off_density crossing_density crossing_width} {
        puts $channel [format ".param %s=%.6e" $name [dict get $sizes $name]]
    }
    close $channel
}

# Refuse a simulator log that reports an error
proc lnameas::check_simulator_log {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is not a readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp -nocase {^\s*error\M|timestep too small|simulation\(s\) aborted} $line]} {
            fail "[file tail $path] line $line_number reports: [string trim $line]"
        }
    }
}

# Lines 'noise_size NAME VALUE' that the deck echoes once it has sized its generators
proc lnameas::read_noise_sizes {path names} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is not a readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sizes [dict create]
    foreach line [split $text \n] {
        if {![string match noise_size* $line]} {
            continue
        }
        if {![regexp {^noise_size ([a-z_]+) (\S+)$} [string trim $line] -> name value] || ![is_number $value]} {
            fail "[file tail $path] holds a garbled size: '$line'"
        }
        if {[dict exists $sizes $name]} {
            fail "[file tail $path] sizes $name twice"
        }
        dict set sizes $name [number $value]
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $sizes $name]} {
            fail "[file tail $path] does not size $name"
        }
        dict set result $name [dict get $sizes $name]
    }
    return $result
}

# Density

# One-sided noise density averaged over the DFT bins from low to high of every
# whole segment in the window, with a rectangular window. The bins of one
# segment are independent for a smooth spectrum, so the average rests on
# segments times bins exponential draws, and its relative deviation is one over
# the root of that count.
proc lnameas::band_density {times values start end segment low high} {
    variable least_averages
    variable samples_per_cycle
    check_samples $times $values values
    check_window $times $start $end
    foreach name {segment low high} {
        check_number [set $name] $name
        if {!([set $name] > 0)} {
            fail "$name [set $name] is not above zero"
        }
    }
    if {!($high >= $low)} {
        fail "the band from $low to $high Hz is reversed"
    }

    # Bins on the segment's grid, never the mean
    set first [expr {max(1, int(ceil($low * $segment - 1e-9)))}]
    set last [expr {int(floor($high * $segment + 1e-9))}]
    if {$last < $first} {
        fail [format "no bin of a %.4g us segment lies from %.4g to %.4g MHz" \
            [expr {$segment * 1e6}] [expr {$low / 1e6}] [expr {$high / 1e6}]]
    }
    set segments [expr {int(floor(($end - $start) / $segment + 1e-9))}]
    if {$segments < 1} {
        fail [format "the window of %.4g us holds no whole segment of %.4g us" \
            [expr {($end - $start) * 1e6}] [expr {$segment * 1e6}]]
    }
    set averages [expr {$segments * ($last - $first + 1)}]
    if {$averages < $least_averages} {
        fail "the band rests on $averages averages ($segments segments of [expr {$last - $first + 1}] bins), fewer than $least_averages"
    }

    # Sum the periodograms, integrating each bin by the trapezoid rule
    set sum 0.0
    set pi [expr {acos(-1.0)}]
    for {set index 0} {$index < $segments} {incr index} {
        set from [expr {$start + $index * $segment}]
        set to [expr {$from + $segment}]
        lassign [clip $times $values $from $to] clipped_times clipped
        if {[llength $clipped_times] < $samples_per_cycle * $last} {
            fail [format "too few points: %d samples in a segment for a %.4g MHz bin" \
                [llength $clipped_times] [expr {$last / $segment / 1e6}]]
        }
        for {set bin $first} {$bin <= $last} {incr bin} {
            set omega [expr {2.0 * $pi * $bin / $segment}]
            set re 0.0
            set im 0.0
            set previous_time [lindex $clipped_times 0]
            set previous_re [expr {[lindex $clipped 0] * cos($omega * ($previous_time - $from))}]
            set previous_im [expr {-[lindex $clipped 0] * sin($omega * ($previous_time - $from))}]
            foreach time [lrange $clipped_times 1 end] value [lrange $clipped 1 end] {
                set phase [expr {$omega * ($time - $from)}]
                set this_re [expr {$value * cos($phase)}]
                set this_im [expr {-$value * sin($phase)}]
                set step [expr {0.5 * ($time - $previous_time)}]
                set re [expr {$re + $step * ($this_re + $previous_re)}]
                set im [expr {$im + $step * ($this_im + $previous_im)}]
                set previous_time $time
                set previous_re $this_re
                set previous_im $this_im
            }
            set sum [expr {$sum + 2.0 * ($re * $re + $im * $im) / $segment}]
        }
    }
    dict create density [expr {$sum / $averages}] averages $averages segments $segments \
        low [expr {$first / $segment}] high [expr {$last / $segment}]
}

# Noise figure

# DSB noise figure from the baseband density, the source's share taken from
# the conversion gain from the source emf to the differential baseband: both
# sidebands of the source's 4kT0Rs. The deviation is that of the density.
proc lnameas::transient_nf {density gain_db averages source_ohms} {
    variable boltzmann
    variable reference_kelvin
    foreach name {density gain_db averages source_ohms} {
        check_number [set $name] $name
    }
    foreach name {density averages source_ohms} {
        if {!([set $name] > 0)} {
            fail "$name [set $name] is not above zero"
        }
    }
    set source [expr {2.0 * 10.0 ** ($gain_db / 10.0) * 4.0 * $boltzmann * $reference_kelvin * $source_ohms}]
    set deviation [expr {1.0 / sqrt($averages)}]
    dict create nf_db [db10 [expr {$density / $source}]] \
        sigma_db [db10 [expr {1.0 + $deviation}]]
}

# Share of a window spent in a state, from the state's running integral
proc lnameas::time_fraction {times integral start end} {
    check_samples $times $integral integral
    check_window $times $start $end
    set spent [expr {[interpolate $times $integral $end] - [interpolate $times $integral $start]}]
    set fraction [expr {$spent / ($end - $start)}]
    if {$fraction < -1e-9 || $fraction > 1.0 + 1e-9} {
        fail [format "the state takes %.6g of the window, outside 0 to 1" $fraction]
    }
    return $fraction
}
