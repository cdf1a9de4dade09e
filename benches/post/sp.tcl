# S-parameter figures

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post sp {
    set options [lnameas::arguments $argv {}]
    set table [lnameas::load [dict get $options folder] sp.dat]
    lnameas::figures [lnameas::sp_figures $table]
}
