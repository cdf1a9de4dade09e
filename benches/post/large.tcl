# Compression and collector swing

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post large {
    set options [lnameas::arguments $argv {from {}}]
    set folder [dict get $options folder]
    set sp_table [lnameas::load $folder largesp.dat]
    set table [lnameas::load $folder large.dat]
    lnameas::figures [lnameas::large_figures $table $sp_table [dict get $options from]]
}
