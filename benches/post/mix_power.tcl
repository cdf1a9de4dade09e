# Mixer device peaks

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post mix_power {
    set options [lnameas::arguments $argv {}]
    set folder [dict get $options folder]
    set vce [lnameas::load $folder power_vce.dat]
    set mos [lnameas::load $folder power_mos.dat]
    lnameas::check_run $vce 460e-9 2e-12
    lnameas::check_run $mos 460e-9 2e-12

    # Phases: LO starting in off, strong tones, LO stopping in off
    set phases {start 0 10e-9 tones 240e-9 400e-9 stop 400e-9 460e-9 whole 0 460e-9}
    set figures {}
    foreach {kind table} [list vce $vce mos $mos] {
        set peaks [lnameas::phase_peaks $table ${kind}_* $phases]
        dict for {phase peak} $peaks {
            lassign $peak value name
            if {$phase eq "whole"} {
                puts "$kind peak $value V in $name"
                dict set figures ${kind}_peak_v $value
            } else {
                dict set figures ${kind}_peak_${phase}_v $value
            }
        }
    }
    lnameas::figures $figures
}
