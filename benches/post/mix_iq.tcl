# Mixer I/Q balance

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post mix_iq {
    set options [lnameas::arguments $argv {from {} until {}}]
    set table [lnameas::load [dict get $options folder] iq.dat]
    lnameas::check_run $table [dict get $options until] 2e-12
    lnameas::figures [lnameas::iq_figures $table 10e6 [dict get $options from] [dict get $options until]]
}
