# Mixer servo loops and start-up

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post mix_servo {
    set options [lnameas::arguments $argv {}]
    set folder [dict get $options folder]
    set margins {}
    set figures {}
    foreach path {i q} {
        set table [lnameas::load $folder servo_loop_$path]
        set loop [lnameas::phase_margin_deg [lnameas::scale $table frequency] [lnameas::complex_column $table loop]]
        dict for {name value} $loop {
            dict set figures ${name}_$path $value
        }
        lappend margins [dict get $loop phase_margin_deg]
    }
    dict set figures phase_margin_deg [lnameas::lowest $margins]
    set startup [lnameas::load $folder servo_startup]
    lnameas::check_run $startup 3e-6 2e-9
    lnameas::figures [dict merge $figures [lnameas::startup_figures $startup]]
}
