# Mixer intercept and compression

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post mix_large {
    set options [lnameas::arguments $argv {}]
    set table [lnameas::load [dict get $options folder] large.dat]
    lnameas::check_run $table 1280e-9 2e-12
    set figures [lnameas::mixer_large_figures $table 5.25e9 {260e-9 660e-9} {700e-9 1100e-9} \
        {{1120e-9 1160e-9} {1180e-9 1220e-9} {1240e-9 1280e-9}} {-30 -20 -12}]
    if {[dict get $figures p1db_lower_bound]} {
        puts "p1db_dbm is a lower bound: the gain drops less than 1 dB up to the highest level"
    }
    lnameas::figures $figures
}
