# Mixer idle current

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post mix_off {
    set options [lnameas::arguments $argv {}]
    set table [lnameas::load [dict get $options folder] off.dat]
    lnameas::check_run $table 2e-6 10e-9
    lnameas::figures [lnameas::idle_current_figures $table]
}
