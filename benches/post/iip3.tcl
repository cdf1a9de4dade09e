# Two-tone intercept at two levels

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post iip3 {
    set options [lnameas::arguments $argv {from {} until {} step {} pin {} pin-weak {}}]
    set folder [dict get $options folder]
    set levels {}
    foreach name {strong weak} pin [list [dict get $options pin] [dict get $options pin-weak]] {
        set table [lnameas::load $folder iip3_$name.dat]
        lnameas::check_run $table [dict get $options until] [dict get $options step]
        lappend levels [lnameas::tone_levels $table [dict get $options from] $pin]
    }
    lnameas::figures [lnameas::two_level_figures {*}$levels [dict get $options pin] [dict get $options pin-weak]]
}
