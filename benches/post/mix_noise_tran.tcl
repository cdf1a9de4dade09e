# Mixer DSB noise figure from seeded generators

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas]
package require lnameas

set estimate_names {nf_dsb_db gain_emf_db nf_rf_on_db noise_off_nv noise_crossing_nv crossing_width_v crossing_fraction}
set size_names {z_off_ohm z_crossing_ohm off_current crossing_excess crossing_current}

# Size the generators from the estimate's figures
if {[lindex $argv 0] eq "size"} {
    lnameas::post mix_noise_tran {
        if {[llength $argv] != 3} {
            lnameas::fail "size takes the estimate's post log and the run folder"
        }
        lassign $argv - log folder
        if {![file isdirectory $folder]} {
            lnameas::fail "run folder $folder does not exist"
        }
        set estimate [lnameas::read_figures $log $estimate_names]
        set sizes [lnameas::noise_generator_sizes $estimate]
        lnameas::write_noise_sizes [file join $folder noise_sizes.spice] $sizes
        lnameas::write_figures [file join $folder estimate.txt] $estimate
        puts "wrote noise_sizes.spice and estimate.txt in $folder"
        lnameas::figures [dict create \
            rf_density_nv [expr {1e9 * [dict get $sizes rf_density]}] \
            off_density_nv [expr {1e9 * [dict get $sizes off_density]}] \
            crossing_density_nv [expr {1e9 * [dict get $sizes crossing_density]}] \
            crossing_width_v [dict get $sizes crossing_width]]
    }
}

lnameas::post mix_noise_tran {
    set options [lnameas::arguments $argv {from 200e-9 segment 1e-6 low 2e6 high 12e6}]
    set folder [dict get $options folder]
    set estimate [lnameas::read_figures [file join $folder estimate.txt] $estimate_names]
    lnameas::check_simulator_log [file join $folder ngspice.log]
    set sizes [lnameas::read_noise_sizes [file join $folder ngspice.log] $size_names]

    # Take whole segments from the settled start
    set table [lnameas::load $folder noise_tran.dat]
    set times [lnameas::scale $table time]
    set start [dict get $options from]
    set segment [dict get $options segment]
    set count [expr {int(floor(([lindex $times end] - $start) / $segment + 1e-9))}]
    set end [expr {$start + $count * $segment}]
    lnameas::check_window $times $start $end
    lnameas::check_servo_settled $times $table $start $end

    # Density over the band, and the noise figure against the estimate
    set band [lnameas::band_density $times [lnameas::column $table bb_i] $start $end $segment \
        [dict get $options low] [dict get $options high]]
    set nf [lnameas::transient_nf [dict get $band density] [dict get $estimate gain_emf_db] \
        [dict get $band averages] 50.0]
    set fraction [lnameas::time_fraction $times [lnameas::column $table crossed] $start $end]

    lnameas::figures [dict create \
        nf_tran_db [dict get $nf nf_db] \
        nf_tran_sigma_db [dict get $nf sigma_db] \
        nf_dsb_db [dict get $estimate nf_dsb_db] \
        nf_difference_db [expr {[dict get $nf nf_db] - [dict get $estimate nf_dsb_db]}] \
        density_nv [expr {1e9 * sqrt([dict get $band density])}] \
        averages [dict get $band averages] \
        band_low_mhz [expr {[dict get $band low] / 1e6}] \
        band_high_mhz [expr {[dict get $band high] / 1e6}] \
        window_us [expr {($end - $start) * 1e6}] \
        crossing_fraction [expr {$fraction}] \
        estimate_crossing_fraction [dict get $estimate crossing_fraction] \
        z_off_ohm [dict get $sizes z_off_ohm] \
        z_crossing_ohm [dict get $sizes z_crossing_ohm] \
        crossing_current_pa [expr {1e12 * [dict get $sizes crossing_current]}] \
        off_current_pa [expr {1e12 * [dict get $sizes off_current]}]]
}
