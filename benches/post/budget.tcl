# Plan budgets

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post budget {
    set options [lnameas::arguments $argv {start {} stop {} points {}}]
    set folder [dict get $options folder]
    set op_table [lnameas::load $folder budget_op.dat]
    set ac_table [lnameas::load $folder budget.dat]
    lnameas::check_sweep $ac_table [dict get $options start] [dict get $options stop] [dict get $options points]
    lnameas::figures [lnameas::budget_figures $op_table $ac_table]
}
