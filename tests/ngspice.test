# Noise figure and coil model tests through ngspice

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

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-ngspice-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run a deck from tests/cases in its own folder, with its companion files beside it.
proc run_deck {name deck args} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force [file join $root tests cases $deck] $folder
    foreach companion $args {
        file copy -force [file join $root $companion] $folder
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $folder
    try {
        exec timeout 60 ngspice -b $deck > ngspice.log 2>@1
    } finally {
        cd $here
    }
    return $folder
}

# Matched 3 dB pad
puts "testing the noise figure of a matched 3 dB pad simulated by ngspice"

# A matched pad of power loss 2 at 290 K has a noise figure of 10 log10(2) dB.
set pad_nf [expr {10.0 * log10(2.0)}]

test pad-290k "pad at a circuit temperature of 290 K" -body {
    set folder [run_deck pad-290k pad.cir]
    set table [lnameas::read_table [file join $folder noise.dat]]
    dict get [lnameas::noise_figures $table 50.0] nf_db
} -match near -result [list $pad_nf 0.02]

# Listed miss: instance temp
# ngspice 45 puts a resistor with an instance temp at temp + 300.15 K in .noise,
# so this pad reads about 3.3 dB. The case stays in and is counted apart until
# the simulator agrees.
puts "running listed miss pad-temp (pad held at 290 K by instance temp=16.85)"
set folder [run_deck pad-temp pad_temp.cir]
set miss_nf [dict get [lnameas::noise_figures [lnameas::read_table [file join $folder noise.dat]] 50.0] nf_db]
if {abs($miss_nf - $pad_nf) <= 0.02} {
    puts "listed miss pad-temp now reads [format %.3f $miss_nf] dB and passes; take it off the list"
    incr ::listed_miss_passed
} else {
    puts "listed miss pad-temp: [format %.3f $miss_nf] dB against [format %.3f $pad_nf] dB"
    lappend ::listed_misses pad-temp
}

test pad-dtemp "pad and source held at 290 K by dtemp from 27 C" -body {
    set folder [run_deck pad-dtemp pad_dtemp.cir]
    set table [lnameas::read_table [file join $folder noise.dat]]
    dict get [lnameas::noise_figures $table 50.0] nf_db
} -match near -result [list $pad_nf 0.02]

# Lumped coil model
puts "testing L, Q and self-resonance of spice/lna_coil.spice through ngspice"

set coil_folder ""
test coil-run "the coil deck runs" -body {
    set coil_folder [run_deck coil coil.cir spice/lna_coil.spice]
    list [file exists [file join $coil_folder coil_center.dat]] [file exists [file join $coil_folder coil_sweep.dat]]
} -result {1 1}

set center [file join $coil_folder coil_center.dat]
set sweep [file join $coil_folder coil_sweep.dat]
set omega [expr {2.0 * acos(-1.0) * 5.25e9}]

foreach {node inductance quality resonance} {
    p1 1e-9 10.0 16e9
    p2 0.4e-9 10.0 20e9
    p3 2.5e-9 8.0 12e9
} {
    test coil-l-$node "L at 5.25 GHz of l=$inductance q=$quality srf=$resonance" -body {
        set impedance [lindex [lnameas::complex_column [lnameas::read_table $center] v($node)] 0]
        expr {[lindex $impedance 1] / $omega / $inductance}
    } -match near -result {1.0 0.01}

    test coil-q-$node "Q at 5.25 GHz of l=$inductance q=$quality srf=$resonance" -body {
        lassign [lindex [lnameas::complex_column [lnameas::read_table $center] v($node)] 0] re im
        expr {$im / $re / $quality}
    } -match near -result {1.0 0.01}

    test coil-srf-$node "impedance peak of l=$inductance q=$quality srf=$resonance" -body {
        set table [lnameas::read_table $sweep]
        set magnitudes [lmap value [lnameas::complex_column $table v($node)] {lnameas::cabs $value}]
        set peak [lsearch -exact $magnitudes [lnameas::highest $magnitudes]]
        expr {[lindex [lnameas::scale $table frequency] $peak] / $resonance}
    } -match near -result {1.0 0.01}
}

file delete -force $scratch
cleanupTests
