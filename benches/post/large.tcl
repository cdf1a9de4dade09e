# Compression and collector swing

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post large {
    set options [lnameas::arguments $argv {from {} until {} step {} pin {}}]
    set folder [dict get $options folder]
    set ac_table [lnameas::load $folder large_ac.dat]
    set table [lnameas::load $folder large.dat]
    lnameas::check_run $table [dict get $options until] [dict get $options step]
    lnameas::figures [lnameas::large_figures $table $ac_table [dict get $options from] [dict get $options pin]]
}
