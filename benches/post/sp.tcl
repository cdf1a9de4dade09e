# S-parameter figures

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post sp {
    set options [lnameas::arguments $argv {start {} stop {} points {}}]
    set folder [dict get $options folder]
    set table [lnameas::load $folder sp.dat]
    lnameas::check_sweep $table [dict get $options start] [dict get $options stop] [dict get $options points]
    lnameas::figures [lnameas::sp_figures $table]
    lnameas::figures [lnameas::noise_parameters [lnameas::load $folder spnoise.dat]]
}
