# Noise figure

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post noise {
    set options [lnameas::arguments $argv {source-resistance 50 start {} stop {} points {}}]
    set table [lnameas::load [dict get $options folder] noise.dat]
    lnameas::check_sweep $table [dict get $options start] [dict get $options stop] [dict get $options points]
    lnameas::figures [lnameas::noise_figures $table [dict get $options source-resistance]]
}
