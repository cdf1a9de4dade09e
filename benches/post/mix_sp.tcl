# Mixer input match and baseband bandwidth

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post mix_sp {
    set options [lnameas::arguments $argv {}]
    set folder [dict get $options folder]
    set states {}
    foreach state {plus minus crossing} {
        lappend states $state [lnameas::load $folder sp_$state]
    }
    lnameas::figures [lnameas::mixer_sp_figures $states [lnameas::load $folder sp_baseband]]
}
