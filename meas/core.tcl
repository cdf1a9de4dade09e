# LNA measurement core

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
