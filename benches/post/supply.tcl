# Supply sensitivity of S21

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post supply {
    set options [lnameas::arguments $argv {start {} stop {} points {}}]
    set folder [dict get $options folder]
    set tables {}
    foreach name {high low nominal} {
        set table [lnameas::load $folder supply_$name.dat]
        lnameas::check_sweep $table [dict get $options start] [dict get $options stop] [dict get $options points]
        lappend tables $table
    }
    lnameas::figures [lnameas::supply_figures {*}$tables]
}
