# Two-tone intercept

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post iip3 {
    set options [lnameas::arguments $argv {from {} pin -30}]
    set table [lnameas::load [dict get $options folder] iip3.dat]
    lnameas::figures [lnameas::two_tone_figures $table [dict get $options from] [dict get $options pin]]
}
