# Supply power

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post power {
    set options [lnameas::arguments $argv {from {} until {} step {}}]
    set table [lnameas::load [dict get $options folder] power.dat]
    lnameas::check_run $table [dict get $options until] [dict get $options step]
    lnameas::figures [lnameas::power_figures $table [dict get $options from]]
}
