# Cost of the gain-step switches in high gain

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

lnameas::post mode_cost {
    set options [lnameas::arguments $argv {source-resistance 50}]
    set folder [dict get $options folder]
    set center $lnameas::center

    # Read both gains
    set table [lnameas::load $folder mode_cost_ac.dat]
    lnameas::check_sweep $table $center $center 1
    set s21_mode [lnameas::db20 [lnameas::cabs [lnameas::value_at $table gain_mode $center]]]
    set s21_alone [lnameas::db20 [lnameas::cabs [lnameas::value_at $table gain_alone $center]]]

    # Read both noise figures
    foreach name {mode alone} {
        set table [lnameas::load $folder mode_cost_noise_$name.dat]
        lnameas::check_sweep $table $center $center 1
        set nf_$name [dict get [lnameas::noise_figures $table [dict get $options source-resistance]] nf_db]
    }

    lnameas::figures [dict create \
        s21_mode_db $s21_mode s21_alone_db $s21_alone s21_cost_db [expr {$s21_alone - $s21_mode}] \
        nf_mode_db $nf_mode nf_alone_db $nf_alone nf_cost_db [expr {$nf_mode - $nf_alone}]]
}
