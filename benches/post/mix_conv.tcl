# Mixer conversion gain, LO leakage and headroom

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post mix_conv {
    set options [lnameas::arguments $argv {from {} until {}}]
    set folder [dict get $options folder]
    set runs {}
    foreach tag {517 525 533} {
        set table [lnameas::load $folder conv_$tag]
        lnameas::check_run $table [dict get $options until] 2e-12
        set lo [expr {$tag * 1e7}]
        lappend runs $lo [lnameas::conversion_run $table $lo $lnameas::mixer_if \
            [dict get $options from] [dict get $options until]]
    }
    lnameas::figures [lnameas::conversion_figures $runs [lnameas::environment SIGNOFF_VDD]]
}
