# Behavioural model fit and check

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lnameas

# Input levels in dBm
set weak_pin -40
set strong_pin -28
set check_pin -22

# Transient step as in the large bench, with a window 20 ns earlier
set until 80e-9
set step 1.9e-12
set window_from 60e-9

# Bypass levels in dBm, with the window of the bypass_large bench
set bypass_weak_pin -20
set bypass_strong_pin -6
set bypass_check_pin 0
set bypass_until 50e-9
set bypass_from 30e-9

# Mode-change transient, on the sequencer's 80 MHz clock
set modes_until 475e-9
set modes_step 0.5e-9
set clock_period 12.5e-9

# Two ngspice runs at once, each on one thread
set workers 2

# Model drive
# The tone of the NF run sits at bin 1024 of 65536 samples (2.5 MHz off the
# carrier at 160 MHz), low enough that the cubic term plays no part.
set sample_rate 160e6
set model_seed 7
set source_seed 3
set gain_samples 2048
set curve_samples 64
set nf_samples 65536
set nf_bin 1024
set nf_pin -60

# Gain and incident envelope of one transient
proc level_gain {folder pin} {
    global until window_from
    tone_gain $folder [level_file $pin] $until $window_from $pin
}

proc tone_gain {folder file until from pin} {
    global step
    set table [lnameas::load $folder $file]
    lnameas::check_run $table $until $step
    set times [lnameas::scale $table time]
    lassign [lnameas::window $times $from [expr {1.0 / $lnameas::center}]] start end
    set emf [lnameas::dft $times [lnameas::column $table vemf] $lnameas::center $start $end]
    lnameas::check_source $emf $lnameas::center $pin
    set out [lnameas::dft $times [lnameas::column $table vout] $lnameas::center $start $end]
    list [lnameas::incident_peak $emf] [lnameas::cdiv [lnameas::cmul {2.0 0.0} $out] $emf]
}

proc level_file {pin} {
    return "tran_[expr {abs($pin)}].dat"
}

proc bypass_file {pin} {
    return "bypass_[expr {abs($pin)}].dat"
}

lnameas::post model {
    set folder [lnameas::environment SIGNOFF_DIR]
    lnameas::environment SPICE_USERINIT_DIR
    cd $root

    # Write every deck
    lnameas::write_deck benches/sp.sp spice/lna.spice [file join $folder sp.sp] {}
    lnameas::write_deck benches/noise.sp spice/lna.spice [file join $folder noise.sp] {}
    lnameas::write_deck benches/bypass.sp spice/lna.spice [file join $folder bypass.sp] {}
    set levels {}
    foreach pin [list $weak_pin $strong_pin $check_pin] {
        set name [file rootname [level_file $pin]]
        lnameas::write_deck benches/model_tran.sp spice/lna.spice [file join $folder $name.sp] \
            [list {^\.param pin=.*$} ".param pin=$pin" {^wrdata tran\.dat } "wrdata [level_file $pin] "]
        lappend levels $name
    }
    set bypass_levels {}
    foreach pin [list $bypass_weak_pin $bypass_strong_pin $bypass_check_pin] {
        set name [file rootname [bypass_file $pin]]
        lnameas::write_deck benches/model_bypass.sp spice/lna.spice [file join $folder $name.sp] \
            [list {^\.param pin=.*$} ".param pin=$pin" {^wrdata bypass\.dat } "wrdata [bypass_file $pin] "]
        lappend bypass_levels $name
    }
    lnameas::write_deck benches/model_modes.sp spice/lna.spice [file join $folder model_modes.sp] {}

    # Run them, the longest first
    lnameas::run_spices $folder [list {*}$levels {*}$bypass_levels model_modes sp noise bypass] $workers

    # Take S21 from the sp bench
    set sp_table [lnameas::load $folder sp.dat]
    lnameas::check_sweep $sp_table 0.5e9 15e9 1451
    set s21 [lnameas::value_at $sp_table S_2_1 $lnameas::center]

    # Take the output density from the noise bench
    # Its source is silent, so the density holds the amplifier's own noise only.
    set noise_table [lnameas::load $folder noise.dat]
    lnameas::check_sweep $noise_table 5.15e9 5.35e9 21
    set density [expr {[lnameas::value_at $noise_table onoise_spectrum $lnameas::center] ** 2}]
    set nf_transistor [dict get [lnameas::noise_figures $noise_table $lnameas::load_ohms] nf_db]

    # Fit the cubic term on the three levels
    set gains [dict create]
    foreach pin [list $weak_pin $strong_pin $check_pin] {
        dict set gains $pin [level_gain $folder $pin]
    }
    set fit [lnameas::cubic_fit [dict get $gains $weak_pin] [dict get $gains $strong_pin]]
    set k3 [dict get $fit k3]
    set tran_offset [lnameas::tran_offset_db [dict get $fit small_signal] $s21]

    # Take bypass and off S21 and the bypass density from the bypass bench
    foreach name {sp off noise} {
        set table($name) [lnameas::load $folder bypass_$name.dat]
        lnameas::check_sweep $table($name) 5.15e9 5.35e9 21
    }
    set bypass_s21 [lnameas::value_at $table(sp) S_2_1 $lnameas::center]
    set off_s21 [lnameas::value_at $table(off) S_2_1 $lnameas::center]
    set bypass_density [expr {[lnameas::value_at $table(noise) onoise_spectrum $lnameas::center] ** 2}]

    # Fit the bypass cubic term on the three bypass levels
    set bypass_gains [dict create]
    foreach pin [list $bypass_weak_pin $bypass_strong_pin $bypass_check_pin] {
        dict set bypass_gains $pin [tone_gain $folder [bypass_file $pin] $bypass_until $bypass_from $pin]
    }
    set bypass_fit [lnameas::cubic_fit [dict get $bypass_gains $bypass_weak_pin] [dict get $bypass_gains $bypass_strong_pin]]
    set k3b [dict get $bypass_fit k3]
    set bypass_offset [lnameas::tran_offset_db [dict get $bypass_fit small_signal] $bypass_s21]
    lnameas::check_tran_offset $bypass_offset bypass

    # Take the settle times from the pins
    set modes_table [lnameas::load $folder model_modes.dat]
    lnameas::check_run $modes_table $modes_until $modes_step
    set settle [lnameas::pin_settle_figures $modes_table $clock_period]

    # Build the model with this corner's figures
    set parameters [list FS $sample_rate G_RE [lindex $s21 0] G_IM [lindex $s21 1] \
        K3_RE [lindex $k3 0] K3_IM [lindex $k3 1] DENSITY $density \
        GB_RE [lindex $bypass_s21 0] GB_IM [lindex $bypass_s21 1] \
        K3B_RE [lindex $k3b 0] K3B_IM [lindex $k3b 1] DENSITY_B $bypass_density \
        GO_RE [lindex $off_s21 0] GO_IM [lindex $off_s21 1] \
        HG_SETTLE [expr {[dict get $settle hg_settle_pin_ns] * 1e-9}] \
        BP_SETTLE [expr {[dict get $settle bp_settle_pin_ns] * 1e-9}] \
        OFF_SETTLE [expr {[dict get $settle off_settle_pin_ns] * 1e-9}] SEED $model_seed]
    set instance {}
    foreach {name value} $parameters {
        if {$name ne "SEED"} {
            set value [format %.10e $value]
        }
        lappend instance ".$name\($value\)"
    }
    lnameas::write_file [file join $folder lna_model_parameters.sv] \
        "// LNA model at [lnameas::environment SIGNOFF_CORNER]\nlna_model #([join $instance {, }])\n"
    set program [file join $folder model.vvp]
    lnameas::compile_model $root $program $parameters

    # Compare the gains at the check level
    lassign [dict get $gains $check_pin] check_x check_gain
    set input [lrepeat $gain_samples [list $check_x 0.0]]
    set model_gain [lnameas::db20 [lnameas::cabs [lnameas::mean_gain $input [lnameas::run_model $program $folder gain $input]]]]
    set transistor_gain [lnameas::db20 [lnameas::cabs $check_gain]]

    # Compare the bypass gains at 0 dBm
    lassign [dict get $bypass_gains $bypass_check_pin] bypass_x bypass_gain
    set input [lrepeat $gain_samples [list $bypass_x 0.0]]
    set bypass_model_gain [lnameas::db20 [lnameas::cabs [lnameas::mean_gain $input \
        [lnameas::run_model $program $folder bypass $input bypass]]]]
    set bypass_transistor_gain [lnameas::db20 [lnameas::cabs $bypass_gain]]

    # Draw the model's gain against input power
    set input {}
    set curve_pins {}
    for {set pin -50} {$pin <= -10} {incr pin} {
        lappend curve_pins $pin
        lappend input {*}[lrepeat $curve_samples [list [lnameas::incident_for $pin] 0.0]]
    }
    set output [lnameas::run_model $program $folder curve $input]
    set lines [list "pin_dbm model_gain_db"]
    set start 0
    foreach pin $curve_pins {
        set end [expr {$start + $curve_samples - 1}]
        set gain [lnameas::mean_gain [lrange $input $start $end] [lrange $output $start $end]]
        lappend lines [format "%d %.6f" $pin [lnameas::db20 [lnameas::cabs $gain]]]
        incr start $curve_samples
    }
    lnameas::write_file [file join $folder model_curve.dat] "[join $lines \n]\n"
    set lines [list "pin_dbm tran_gain_db"]
    foreach pin [list $weak_pin $strong_pin $check_pin] {
        lappend lines [format "%d %.6f" $pin [lnameas::db20 [lnameas::cabs [lindex [dict get $gains $pin] 1]]]]
    }
    lnameas::write_file [file join $folder gain_pin.dat] "[join $lines \n]\n"

    # Measure the model's NF with a 290 K source
    set noise [lnameas::gaussian_samples $nf_samples [lnameas::source_noise_variance $sample_rate] $source_seed]
    set tone [lnameas::tone_samples $nf_samples $nf_bin [lnameas::incident_for $nf_pin]]
    set input [lnameas::add_samples $tone $noise]
    set nf_model [lnameas::model_nf_db $input [lnameas::run_model $program $folder nf $input] $nf_bin]

    set figures [dict create \
        gain_error_db [expr {abs($model_gain - $transistor_gain)}] \
        tran_offset_db $tran_offset \
        model_gain_db $model_gain \
        transistor_gain_db $transistor_gain \
        s21_db [lnameas::db20 [lnameas::cabs $s21]] \
        s21_deg [expr {atan2([lindex $s21 1], [lindex $s21 0]) * 180.0 / $lnameas::pi}] \
        k3_re [lindex $k3 0] \
        k3_im [lindex $k3 1] \
        noise_density_db [lnameas::db10 $density] \
        nf_model_db $nf_model \
        nf_transistor_db $nf_transistor]
    dict set figures nf_difference_db [lnameas::check_model $figures]
    lnameas::figures $figures

    lnameas::figures [dict create \
        bypass_error_db [expr {abs($bypass_model_gain - $bypass_transistor_gain)}] \
        bypass_tran_offset_db $bypass_offset \
        bypass_model_gain_db $bypass_model_gain \
        bypass_transistor_gain_db $bypass_transistor_gain \
        gb_db [lnameas::db20 [lnameas::cabs $bypass_s21]] \
        gb_deg [expr {atan2([lindex $bypass_s21 1], [lindex $bypass_s21 0]) * 180.0 / $lnameas::pi}] \
        k3b_re [lindex $k3b 0] \
        k3b_im [lindex $k3b 1] \
        bypass_density_db [lnameas::db10 $bypass_density] \
        go_db [lnameas::db20 [lnameas::cabs $off_s21]] \
        hg_settle_pin_ns [dict get $settle hg_settle_pin_ns] \
        bp_settle_pin_ns [dict get $settle bp_settle_pin_ns] \
        off_settle_pin_ns [dict get $settle off_settle_pin_ns]]
}
