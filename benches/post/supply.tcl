# Supply sensitivity of S21

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post supply {
    set options [lnameas::arguments $argv {}]
    set folder [dict get $options folder]
    set high [lnameas::load $folder supply_high.dat]
    set low [lnameas::load $folder supply_low.dat]
    set nominal [lnameas::load $folder supply_nominal.dat]
    lnameas::figures [lnameas::supply_figures $high $low $nominal]
}
