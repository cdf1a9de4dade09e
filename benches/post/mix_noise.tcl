# Mixer DSB noise figure and headroom

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post mix_noise {
    set options [lnameas::arguments $argv {from {} until {}}]
    set folder [dict get $options folder]
    set transient [lnameas::load $folder noise_tran.dat]
    lnameas::check_run $transient [dict get $options until] 2e-12
    set tables {}
    foreach name {split plus minus crossing off} {
        lappend tables [lnameas::load $folder noise_$name.dat]
    }
    lnameas::figures [lnameas::mixer_noise_figures $transient {*}$tables 5.25e9 5e6 \
        [dict get $options from] [dict get $options until]]
}
