# Bypass and off S-parameters and bypass noise

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post bypass {
    set options [lnameas::arguments $argv {start {} stop {} points {}}]
    set folder [dict get $options folder]
    set tables [dict create]
    foreach name {sp hg off noise} {
        dict set tables $name [lnameas::load $folder bypass_$name.dat]
    }

    # Check the sweeps and the single high-gain row
    foreach name {sp off noise} {
        lnameas::check_sweep [dict get $tables $name] [dict get $options start] [dict get $options stop] [dict get $options points]
    }
    lnameas::check_sweep [dict get $tables hg] $lnameas::center $lnameas::center 1

    lnameas::figures [lnameas::bypass_figures {*}[dict values $tables]]
}
