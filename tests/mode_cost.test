# Cost of the gain-step switches

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-mode-cost-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Input noise that gives a noise figure in dB with a 50 ohm source at 290 K
proc inoise_for {nf_db} {
    expr {sqrt((pow(10.0, $nf_db / 10.0) - 1.0) * 4.0 * 1.380649e-23 * 290.0 * 50.0)}
}

# Write the three files of a run: gains as complex values, then noise figures
proc write_run {folder gain_mode gain_alone nf_mode nf_alone} {
    file delete -force $folder
    file mkdir $folder
    lassign $gain_mode mode_re mode_im
    lassign $gain_alone alone_re alone_im
    write_text [file join $folder mode_cost_ac.dat] [format \
        " frequency  gain_mode  gain_mode  gain_alone  gain_alone\n %.10e %.10e %.10e %.10e %.10e\n" \
        5.25e9 $mode_re $mode_im $alone_re $alone_im]
    foreach name {mode alone} nf [list $nf_mode $nf_alone] {
        write_text [file join $folder mode_cost_noise_$name.dat] [format \
            " frequency  inoise_spectrum  onoise_spectrum\n %.10e %.10e %.10e\n" \
            5.25e9 [inoise_for $nf] 1e-9]
    }
    return $folder
}

# Run the post script as the sign-off tool does
proc run_post {folder} {
    global root
    set command [list env -u SIGNOFF_DIR [info nameofexecutable] [file join $root benches post mode_cost.tcl] $folder]
    set status 0
    if {[catch {exec {*}$command 2>@1} text options]} {
        set status 1
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $text] {
        dict set figures $name $value
    }
    dict create status $status text $text figures $figures
}

puts "testing the cost of lna_mode in high gain"

# A gain of 7.59 with lna_mode against 7.19 alone, each at -90 degrees
set folder [write_run [file join $scratch known] {0 -7.59} {0 -7.19} 1.646 1.578]

test cost-known "costs of known gains and noise figures" -body {
    set result [run_post $folder]
    set figures [dict get $result figures]
    list [dict get $result status] \
        [format %.4f [dict get $figures s21_cost_db]] \
        [format %.4f [dict get $figures nf_cost_db]]
} -result [list 0 [format %.4f [expr {20.0 * log10(7.19 / 7.59)}]] 0.0680]

test cost-swapped "the copies exchanged turn the signs" -body {
    set other [write_run [file join $scratch swapped] {0 -7.19} {0 -7.59} 1.578 1.646]
    set figures [dict get [run_post $other] figures]
    list [format %.4f [dict get $figures s21_cost_db]] [format %.4f [dict get $figures nf_cost_db]]
} -result [list [format %.4f [expr {20.0 * log10(7.59 / 7.19)}]] -0.0680]

test cost-phase "the gain is taken as a magnitude whatever its phase" -body {
    set other [write_run [file join $scratch phase] {5.367 5.367} {-7.19 0} 1.6 1.6]
    dict get [dict get [run_post $other] figures] s21_mode_db
} -match near -result [list [expr {20.0 * log10(7.59)}] 0.001]

test cost-missing "a missing noise file fails" -body {
    set other [write_run [file join $scratch missing] {0 -7.59} {0 -7.19} 1.646 1.578]
    file delete [file join $other mode_cost_noise_alone.dat]
    dict get [run_post $other] status
} -result 1

test cost-garbled "a garbled gain fails" -body {
    set other [write_run [file join $scratch garbled] {0 -7.59} {0 -7.19} 1.646 1.578]
    write_text [file join $other mode_cost_ac.dat] \
        " frequency  gain_mode  gain_mode  gain_alone  gain_alone\n 5.25e9 0 -7.5x9 0 -7.19\n"
    dict get [run_post $other] status
} -result 1

test cost-short "a noise file with no row fails" -body {
    set other [write_run [file join $scratch short] {0 -7.59} {0 -7.19} 1.646 1.578]
    write_text [file join $other mode_cost_noise_mode.dat] " frequency  inoise_spectrum  onoise_spectrum\n"
    dict get [run_post $other] status
} -result 1

test cost-wrong-frequency "gains taken away from the band centre fail" -body {
    set other [write_run [file join $scratch frequency] {0 -7.59} {0 -7.19} 1.646 1.578]
    write_text [file join $other mode_cost_ac.dat] \
        " frequency  gain_mode  gain_mode  gain_alone  gain_alone\n 5.15e9 0 -7.59 0 -7.19\n"
    dict get [run_post $other] status
} -result 1

file delete -force $scratch
cleanupTests
