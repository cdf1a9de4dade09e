# Mode changes of the gain step

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post modes {
    set options [lnameas::arguments $argv {until {} step {}}]
    set table [lnameas::load [dict get $options folder] modes.dat]
    lnameas::check_run $table [dict get $options until] [dict get $options step]
    lnameas::figures [lnameas::modes_figures $table]
    lnameas::figures [lnameas::off_current_figures [lnameas::load [dict get $options folder] modes_off.dat]]
}
