# Bypass path of lna_mode alone

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post mode_path {
    set options [lnameas::arguments $argv {start {} stop {} points {}}]
    set table [lnameas::load [dict get $options folder] mode_path_sp.dat]

    # Check the sweep
    lnameas::check_sweep $table [dict get $options start] [dict get $options stop] [dict get $options points]

    lnameas::figures [lnameas::path_figures $table]
}
