# Bypass compression, device swings and intercept

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post bypass_large {
    set options [lnameas::arguments $argv {
        from {} until {} step {} pin {}
        hg-from {} hg-until {} hg-pin {}
        iip3-from {} iip3-until {} pin-strong {} pin-weak {}
    }]
    set folder [dict get $options folder]
    set step [dict get $options step]

    # Take the 0 dBm bypass run and the high-gain run
    set ac_table [lnameas::load $folder bypass_large_ac.dat]
    set table [lnameas::load $folder bypass_large.dat]
    lnameas::check_run $table [dict get $options until] $step
    set hg_table [lnameas::load $folder bypass_large_hg.dat]
    lnameas::check_run $hg_table [dict get $options hg-until] $step
    lnameas::figures [lnameas::bypass_large_figures $table $ac_table $hg_table \
        [dict get $options from] [dict get $options pin] [dict get $options hg-from] [dict get $options hg-pin]]

    # Name the worst MOS terminal pair
    lassign [lnameas::mos_peak [list [list bypass $table [dict get $options from]] \
        [list "high gain" $hg_table [dict get $options hg-from]]]] peak mode column
    puts [format "worst MOS terminal pair: %s in %s, %.4f V" $column $mode $peak]

    # Take the two-tone levels
    set levels {}
    foreach name {strong weak} {
        set table [lnameas::load $folder bypass_iip3_$name.dat]
        lnameas::check_run $table [dict get $options iip3-until] $step
        lappend levels [lnameas::tone_levels $table [dict get $options iip3-from] [dict get $options pin-$name]]
    }
    lnameas::figures [lnameas::two_level_figures {*}$levels [dict get $options pin-strong] [dict get $options pin-weak]]
}
