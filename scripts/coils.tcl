# Coil self-resonance sweep

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lnameas
cd $root

# Take the configuration and the output folder from the command line
set config [expr {[llength $argv] > 0 ? [lindex $argv 0] : "signoff/lna.toml"}]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/coils"}]
set corners {tt slow_hot slow_cold fast_cold}
set coils {b e1 c1 e2 c2}
set low 10.5e9

# List the cases as a name and the coils' self-resonance
set cases {}
foreach coil $coils {
    lappend cases [list L$coil [list srf_$coil $low]]
}
foreach first $coils {
    foreach second [lrange $coils [lsearch $coils $first]+1 end] {
        lappend cases [list L$first+L$second [list srf_$first $low srf_$second $low]]
    }
}
foreach srf {10.5e9 12e9} {
    set all {}
    foreach coil $coils {
        lappend all srf_$coil $srf
    }
    lappend cases [list all@[format %g [expr {$srf / 1e9}]]G $all]
}

# Read the highest S11 of the whole sweep in one run folder
proc s11_peak {run corner} {
    set matches [glob -nocomplain -directory [file join $run spec sp] -type d ${corner}_srf_*]
    if {[llength $matches] != 1} {
        lnameas::fail "$run holds [llength $matches] sp folders of corner $corner, not one"
    }
    set table [lnameas::read_table [file join [lindex $matches 0] sp.dat]]
    lnameas::check_sweep $table 0.5e9 15e9 1451
    set frequency [lnameas::scale $table frequency]
    set magnitudes [lmap value [lnameas::complex_column $table S_1_1] {lnameas::cabs $value}]
    set peak [lnameas::highest $magnitudes]
    list [lnameas::db20 $peak] [expr {[lindex $frequency [lsearch -exact $magnitudes $peak]] / 1e9}]
}

# Run the sp bench for each case at every corner
# signoff sim exits 1 when K misses its row, which is what this sweep looks
# for, so a run counts as failed only when a corner prints no figures.
set rows {}
set started [clock milliseconds]
if {[catch {
    foreach case $cases {
        lassign $case name assignments
        set run [file join $folder run [string map {+ _ @ _} $name]]
        set command [list signoff sim $config sp --samples 0 -j 2 --out $run]
        foreach {parameter value} $assignments {
            lappend command --at $parameter=$value
        }
        puts -nonewline "coils: $name"
        flush stdout
        catch {exec {*}$command 2>@1} text
        if {![string match "*Not a sign-off*" $text]} {
            lnameas::fail "signoff sim did not finish for $name:\n$text"
        }
        set printed [lnameas::sim_figures $text sp]
        set k_values {}
        foreach corner $corners {
            set keys [lsearch -all -inline -glob [dict keys $printed] "$corner *"]
            if {[llength $keys] != 1} {
                lnameas::fail "$name printed [llength $keys] lines of corner $corner:\n$text"
            }
            set figures [dict get $printed [lindex $keys 0]]
            foreach figure {k_min delta_max} {
                if {![dict exists $figures $figure]} {
                    lnameas::fail "$name at $corner printed no $figure"
                }
            }
            lassign [s11_peak $run $corner] s11_db s11_ghz
            lappend rows [list $name $corner [dict get $figures k_min] [dict get $figures delta_max] $s11_db $s11_ghz]
            lappend k_values [dict get $figures k_min]
        }
        puts [format ", K %.3f to %.3f" [tcl::mathfunc::min {*}$k_values] [tcl::mathfunc::max {*}$k_values]]
    }
} message]} {
    puts ""
    puts stderr "coils: $message"
    exit 1
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# Print the table and keep a copy
set lines [list [format "%-10s %-10s %8s %8s %13s %8s" case corner "K min" "|D| max" "S11 max (dB)" "at (GHz)"]]
foreach row $rows {
    lassign $row name corner k delta s11_db s11_ghz
    lappend lines [format "%-10s %-10s %8.3f %8.3f %13.2f %8.2f" $name $corner $k $delta $s11_db $s11_ghz]
}
lappend lines "" [format "%d cases, %d runs of %s from 0.5 to 15 GHz in %.0f s" \
    [llength $cases] [llength $rows] $config $seconds]
set text [join $lines \n]
puts $text
file mkdir $folder
set channel [open [file join $folder coils.txt] w]
puts $channel $text
close $channel
puts "coils: wrote [file join $folder coils.txt]"
