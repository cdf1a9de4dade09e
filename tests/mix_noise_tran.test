# Transient noise reduction tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lnameas

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return "[dict get $options -errorcode]: $message"
    }
    return "accepted: $message"
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-noisetran-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc uniform_times {count step} {
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# Draw gaussian samples of a given deviation from a fixed seed
proc gaussian {count sigma seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {$sigma * sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * $pi * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    lrange $values 0 $count-1
}

proc cosine {times amplitude frequency} {
    set pi [expr {acos(-1.0)}]
    lmap time $times {expr {$amplitude * cos(2.0 * $pi * $frequency * $time)}}
}

set boltzmann 1.380649e-23
set source_density [expr {4.0 * $boltzmann * 290.0 * 50.0}]

# White noise of known density
puts "testing the band density on seeded white noise"

# Samples of deviation sigma every step have a one-sided density of 2 sigma^2 step
set step 1e-9
set sigma 1e-3
set white_density [expr {2.0 * $sigma ** 2 * $step}]
set white_times [uniform_times 40001 $step]
set white [gaussian 40001 $sigma 11]

test band-density-white "40 segments of 11 bins read the density within three deviations" -body {
    set band [lnameas::band_density $white_times $white 0.0 40e-6 1e-6 2e6 12e6]
    set ratio [expr {[dict get $band density] / $white_density}]
    list [dict get $band averages] [dict get $band segments] [dict get $band low] [dict get $band high] \
        [expr {abs($ratio - 1.0) < 3.0 / sqrt([dict get $band averages])}]
} -result {440 40 2000000.0 12000000.0 1}

test band-density-white-seed "another seed also lands within three deviations" -body {
    set band [lnameas::band_density $white_times [gaussian 40001 $sigma 12] 0.0 40e-6 1e-6 2e6 12e6]
    expr {abs([dict get $band density] / $white_density - 1.0) < 3.0 / sqrt([dict get $band averages])}
} -result 1

test band-density-white-double "twice the variance reads twice the density" -body {
    set band [lnameas::band_density $white_times [lmap value $white {expr {sqrt(2.0) * $value}}] 0.0 40e-6 1e-6 2e6 12e6]
    expr {abs([dict get $band density] / (2.0 * $white_density) - 1.0) < 3.0 / sqrt([dict get $band averages])}
} -result 1

test band-density-white-late "a window that starts late takes only its own whole segments" -body {
    dict get [lnameas::band_density $white_times $white 0.5e-6 39.9e-6 1e-6 2e6 12e6] segments
} -result 39

# A tone on a bin gives a^2 T / 2 in that bin, shared over the band's bins
puts "testing the band density on tones"

set tone_times [uniform_times 10001 $step]

test band-density-tone "a 5 MHz cosine of 2 mV in a single bin" -body {
    set band [lnameas::band_density $tone_times [cosine $tone_times 2e-3 5e6] 0.0 10e-6 1e-6 5e6 5e6]
    list [dict get $band averages] [dict get $band density]
} -match glob -result {10 *}

test band-density-tone-value "the single bin reads a^2 T / 2" -body {
    set band [lnameas::band_density $tone_times [cosine $tone_times 2e-3 5e6] 0.0 10e-6 1e-6 5e6 5e6]
    dict get $band density
} -match near -result [list [expr {(2e-3) ** 2 * 1e-6 / 2.0}] 1e-14]

test band-density-tone-shared "the same tone over 11 bins" -body {
    set band [lnameas::band_density $tone_times [cosine $tone_times 2e-3 5e6] 0.0 10e-6 1e-6 2e6 12e6]
    dict get $band density
} -match near -result [list [expr {(2e-3) ** 2 * 1e-6 / 2.0 / 11.0}] 1e-15]

test band-density-tone-outside "a tone on a bin outside the band reads nothing" -body {
    set band [lnameas::band_density $tone_times [cosine $tone_times 2e-3 20e6] 0.0 10e-6 1e-6 2e6 12e6]
    dict get $band density
} -match near -result {0.0 1e-16}

test band-density-offset "a constant offset stays out of the band" -body {
    set band [lnameas::band_density $tone_times [lmap time $tone_times {expr {0.9}}] 0.0 10e-6 1e-6 1e6 12e6]
    dict get $band density
} -match near -result {0.0 1e-16}

# Short, garbled and misplaced input
puts "testing refusals of the band density"

foreach {name arguments pattern} {
    few-averages {0.0 3e-6 1e-6 4e6 6e6} "*rests on 9 averages (3 segments of 3 bins), fewer than 10"
    no-segment {0.0 0.9e-6 1e-6 2e6 12e6} "*holds no whole segment*"
    no-bin {0.0 10e-6 1e-6 2.2e6 2.8e6} "*no bin of a 1 us segment*"
    reversed-band {0.0 10e-6 1e-6 12e6 2e6} "*band from 12e6 to 2e6 Hz is reversed"
    zero-segment {0.0 10e-6 0.0 2e6 12e6} "*segment 0.0 is not above zero"
    outside {0.0 11e-6 1e-6 2e6 12e6} "*outside the data*"
    garbled-band {0.0 10e-6 1e-6 low 12e6} "*low is not a finite number ('low')"
    sampling {0.0 10e-6 1e-6 2e6 60e6} "*too few points*"
} {
    test band-density-refuse-$name "band density refuses $name" -body {
        refusal {lnameas::band_density $tone_times [cosine $tone_times 2e-3 5e6] {*}$arguments}
    } -match glob -result "LNAMEAS: $pattern"
}

foreach {name make pattern} {
    nan {lreplace $values 40 40 NaN} "*values value 40 is not a finite number ('NaN')"
    text {lreplace $values 40 40 volts} "*values value 40 is not a finite number ('volts')"
    short {lrange $values 0 end-1} "*values holds * samples against * times"
    empty {list} "*values holds no samples"
} {
    test band-density-values-$name "values that are $name are refused" -body {
        set values [cosine $tone_times 2e-3 5e6]
        refusal {lnameas::band_density $tone_times [eval $make] 0.0 10e-6 1e-6 2e6 12e6}
    } -match glob -result "LNAMEAS: $pattern"
}

# Noise figure
puts "testing the noise figure and its deviation"

test transient-nf-ten "ten times the converted source density is 10 dB" -body {
    set gain_db 14.0
    set density [expr {10.0 * 2.0 * 10.0 ** ($gain_db / 10.0) * $source_density}]
    dict get [lnameas::transient_nf $density $gain_db 100 50.0] nf_db
} -match near -result {10.0 1e-9}

test transient-nf-gain "3 dB more gain reads 3 dB less noise figure" -body {
    set density [expr {10.0 * 2.0 * 10.0 ** (14.0 / 10.0) * $source_density}]
    dict get [lnameas::transient_nf $density 17.0 100 50.0] nf_db
} -match near -result {7.0 1e-9}

test transient-nf-sigma "100 averages give one tenth, 0.414 dB" -body {
    dict get [lnameas::transient_nf 1e-15 14.0 100 50.0] sigma_db
} -match near -result [list [expr {10.0 * log10(1.1)}] 1e-9]

test transient-nf-sigma-more "400 averages halve the deviation" -body {
    dict get [lnameas::transient_nf 1e-15 14.0 400 50.0] sigma_db
} -match near -result [list [expr {10.0 * log10(1.05)}] 1e-9]

foreach {name arguments pattern} {
    zero-density {0.0 14.0 100 50.0} "density 0.0 is not above zero"
    negative-density {-1e-15 14.0 100 50.0} "density -1e-15 is not above zero"
    no-averages {1e-15 14.0 0 50.0} "averages 0 is not above zero"
    garbled-gain {1e-15 gain 100 50.0} "gain_db is not a finite number ('gain')"
    nan {NaN 14.0 100 50.0} "density is not a finite number ('NaN')"
} {
    test transient-nf-refuse-$name "noise figure refuses $name" -body {
        refusal {lnameas::transient_nf {*}$arguments}
    } -match glob -result "LNAMEAS: $pattern"
}

# Generator sizes
puts "testing the generator sizes"

set estimate {nf_rf_on_db 3.0102999566 noise_off_nv 69.0 noise_crossing_nv 66.0 crossing_width_v 0.12}

test sizes-values "densities from the held-state figures" -body {
    set sizes [lnameas::noise_generator_sizes $estimate]
    list [expr {abs([dict get $sizes rf_density] ** 2 / (2.0 * $source_density) - 1.0) < 1e-9}] \
        [format %.4g [dict get $sizes off_density]] [format %.4g [dict get $sizes crossing_density]] \
        [dict get $sizes crossing_width]
} -result {1 6.9e-08 6.6e-08 0.12}

test sizes-swapped "the off and crossing densities keep their places" -body {
    set sizes [lnameas::noise_generator_sizes [dict merge $estimate {noise_off_nv 66.0 noise_crossing_nv 69.0}]]
    list [format %.4g [dict get $sizes off_density]] [format %.4g [dict get $sizes crossing_density]]
} -result {6.6e-08 6.9e-08}

foreach {name change pattern} {
    below-source {nf_rf_on_db -0.5} "nf_rf_on_db -0.5 is below 0 dB*"
    zero-off {noise_off_nv 0.0} "noise_off_nv 0.0 is not above zero"
    negative-width {crossing_width_v -0.1} "crossing_width_v -0.1 is not above zero"
    garbled {noise_crossing_nv many} "noise_crossing_nv is not a finite number ('many')"
} {
    test sizes-refuse-$name "sizes refuse $name" -body {
        refusal {lnameas::noise_generator_sizes [dict merge $estimate $change]}
    } -match glob -result "LNAMEAS: $pattern"
}

test sizes-missing "a missing figure is refused" -body {
    refusal {lnameas::noise_generator_sizes [dict remove $estimate crossing_width_v]}
} -result "LNAMEAS: the estimate gives no crossing_width_v"

test sizes-written "the parameter file holds every density" -body {
    set path [file join $scratch sizes.spice]
    lnameas::write_noise_sizes $path [lnameas::noise_generator_sizes $estimate]
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set lines
} -result {{.param rf_density=1.265525e-09} {.param off_density=6.900000e-08} {.param crossing_density=6.600000e-08} {.param crossing_width=1.200000e-01}}

# Printed figures and the simulator's log
puts "testing the figure and log readers"

set figures_path [file join $scratch post.log]
write_text $figures_path "read noise_tran.dat, 100 rows\nnf_dsb_db = 9.5000\ngain_emf_db = 14.2000\n"

test figures-read "figures come back by name, other lines aside" -body {
    lnameas::read_figures $figures_path {gain_emf_db nf_dsb_db}
} -result {gain_emf_db 14.2 nf_dsb_db 9.5}

foreach {name text pattern} {
    missing-name "nf_dsb_db = 9.5000\n" "*gives no gain_emf_db"
    garbled-value "nf_dsb_db = 9.5000\ngain_emf_db = high\n" "*gives gain_emf_db as 'high', which is not a finite number"
    garbled-line "nf_dsb_db = 9.5000 dB\ngain_emf_db = 14.2\n" "*line 1 is not a figure*"
    twice "nf_dsb_db = 9.5\nnf_dsb_db = 9.6\ngain_emf_db = 14.2\n" "*gives nf_dsb_db twice"
    empty "" "*gives no gain_emf_db"
} {
    test figures-refuse-$name "figures refuse $name" -body {
        set path [file join $scratch figures-$name.log]
        write_text $path $text
        refusal {lnameas::read_figures $path {gain_emf_db nf_dsb_db}}
    } -match glob -result "LNAMEAS: $pattern"
}

test figures-no-file "a missing figure file is refused" -body {
    refusal {lnameas::read_figures [file join $scratch absent.log] {nf_dsb_db}}
} -match glob -result "LNAMEAS: *absent.log is not a readable file"

set log_path [file join $scratch ngspice.log]
write_text $log_path "Note: Starting dynamic gmin stepping\nnoise_size z_off_ohm 3778.23\nnoise_size off_current 1.83155E-11\n"

test sizes-log "the deck's sizes come back by name" -body {
    lnameas::read_noise_sizes $log_path {off_current z_off_ohm}
} -result {off_current 1.83155e-11 z_off_ohm 3778.23}

foreach {name text pattern} {
    missing "noise_size z_off_ohm 3778.23\n" "*does not size off_current"
    garbled "noise_size z_off_ohm 3778.23\nnoise_size off_current nan\n" "*garbled size*"
    twice "noise_size z_off_ohm 3778.23\nnoise_size z_off_ohm 3778.23\nnoise_size off_current 1e-11\n" "*sizes z_off_ohm twice"
} {
    test sizes-log-refuse-$name "the log's sizes refuse $name" -body {
        set path [file join $scratch sizes-$name.log]
        write_text $path $text
        refusal {lnameas::read_noise_sizes $path {off_current z_off_ohm}}
    } -match glob -result "LNAMEAS: $pattern"
}

foreach {name text} {
    error "Circuit: mixer\nError: Transient op failed, timestep too small\n"
    timestep "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
    fatal "ERROR: fatal error in ngspice, exit(1)\n"
} {
    test simulator-log-$name "a log that reports $name is refused" -body {
        set path [file join $scratch log-$name.log]
        write_text $path $text
        refusal {lnameas::check_simulator_log $path}
    } -match glob -result "LNAMEAS: log-$name.log line *"
}

test simulator-log-clean "a log with notes and warnings passes" -body {
    lnameas::check_simulator_log $log_path
} -result {}

# Time in a state
puts "testing the time fraction"

test time-fraction "a quarter of the time in the state" -body {
    set times [uniform_times 101 1e-9]
    lnameas::time_fraction $times [lmap time $times {expr {0.25 * $time}}] 10e-9 90e-9
} -match near -result {0.25 1e-12}

test time-fraction-reversed "an integral that falls is refused" -body {
    set times [uniform_times 101 1e-9]
    refusal {lnameas::time_fraction $times [lmap time $times {expr {-0.25 * $time}}] 10e-9 90e-9}
} -match glob -result "LNAMEAS: the state takes -0.25 of the window, outside 0 to 1"

test time-fraction-garbled "a garbled integral is refused" -body {
    set times [uniform_times 101 1e-9]
    refusal {lnameas::time_fraction $times [lreplace [lmap time $times {expr {$time}}] 5 5 x] 10e-9 90e-9}
} -match glob -result "LNAMEAS: integral value 5 is not a finite number ('x')"

# The post script on a synthetic run
puts "testing the post script on a synthetic run"

proc run_post {arguments} {
    global root scratch
    set command [list [info nameofexecutable] [file join $root benches post mix_noise_tran.tcl] {*}$arguments]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status 1
    }
    list $status $output
}

# Build a run folder: white baseband noise of known density, a settled common
# mode, a crossing integral rising at 5 %, the estimate's figures and the log
proc make_run {folder density gain_db} {
    global step
    file mkdir $folder
    set count 24001
    set sigma [expr {sqrt($density / (2.0 * $step))}]
    set noise [gaussian $count $sigma 21]
    set channel [open [file join $folder noise_tran.dat] w]
    puts $channel " time  bb_i  bbi_p  crossed"
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $step}]
        set value [lindex $noise $index]
        puts $channel [format " %.10e %.10e %.10e %.10e" $time $value [expr {0.9 + 0.5 * $value}] [expr {0.05 * $time}]]
    }
    close $channel
    write_text [file join $folder estimate.txt] [join [list \
        "nf_dsb_db = 9.0" "gain_emf_db = $gain_db" "nf_rf_on_db = 9.4" "noise_off_nv = 69.2" \
        "noise_crossing_nv = 66.1" "crossing_width_v = 0.1" "crossing_fraction = 0.04" ""] \n]
    write_text [file join $folder ngspice.log] [join [list "noise_size z_off_ohm 3778.23" \
        "noise_size z_crossing_ohm 3299.33" "noise_size off_current 1.8e-11" \
        "noise_size crossing_excess 6.6e-23" "noise_size crossing_current 8.1e-12" ""] \n]
}

# Ten times the converted source density is a noise figure of 10 dB
set run_gain_db 14.0
set run_density [expr {10.0 * 2.0 * 10.0 ** ($run_gain_db / 10.0) * $source_density}]
set run_folder [file join $scratch run]
make_run $run_folder $run_density $run_gain_db
set run_options {-from 0.2e-6 -segment 1e-6 -low 2e6 -high 12e6}

test post-run "a 10 dB run reads 10 dB within three deviations" -body {
    lassign [run_post [list $run_folder {*}$run_options]] status output
    if {$status} {
        return $output
    }
    regexp -line {^nf_tran_db = (\S+)$} $output -> nf
    regexp -line {^nf_tran_sigma_db = (\S+)$} $output -> sigma
    regexp -line {^averages = (\S+)$} $output -> averages
    regexp -line {^crossing_fraction = (\S+)$} $output -> fraction
    regexp -line {^nf_difference_db = (\S+)$} $output -> difference
    list [expr {abs($nf - 10.0) < 3.0 * $sigma}] $averages $fraction [expr {abs($difference - ($nf - 9.0)) < 1e-3}]
} -result {1 253.0000 0.0500 1}

test post-run-short "a run of too few segments is refused" -body {
    lassign [run_post [list $run_folder -from 15.2e-6 -segment 1e-6 -low 5e6 -high 5e6]] status output
    list $status [string match "*fewer than 10*" $output]
} -result {1 1}

test post-run-no-log "a run without the simulator's log is refused" -body {
    set folder [file join $scratch run-no-log]
    file copy -force $run_folder $folder
    file delete [file join $folder ngspice.log]
    lassign [run_post [list $folder {*}$run_options]] status output
    list $status [string match "*ngspice.log is not a readable file*" $output]
} -result {1 1}

test post-run-error "a run whose log reports an error is refused" -body {
    set folder [file join $scratch run-error]
    file copy -force $run_folder $folder
    set channel [open [file join $folder ngspice.log] a]
    puts $channel "Error: The operating point could not be simulated successfully."
    close $channel
    lassign [run_post [list $folder {*}$run_options]] status output
    list $status [string match "*reports: Error: The operating point*" $output]
} -result {1 1}

test post-run-garbled "a garbled data row is refused" -body {
    set folder [file join $scratch run-garbled]
    file copy -force $run_folder $folder
    set path [file join $folder noise_tran.dat]
    set channel [open $path a]
    puts $channel " 2.4001e-05 nan 0.9 1.2e-06"
    close $channel
    lassign [run_post [list $folder {*}$run_options]] status output
    list $status [string match "*not a finite number*" $output]
} -result {1 1}

test post-size "the size step writes the parameters and the estimate" -body {
    set folder [file join $scratch size]
    file mkdir $folder
    set log [file join $scratch estimate.log]
    write_text $log [join [list "read noise_tran.dat, 5 rows" "nf_dsb_db = 22.2" "gain_emf_db = 12.7" \
        "nf_rf_on_db = 3.0103" "noise_off_nv = 69.2" "noise_crossing_nv = 66.1" \
        "crossing_width_v = 0.1" "crossing_fraction = 0.03" ""] \n]
    lassign [run_post [list size $log $folder]] status output
    list $status [file exists [file join $folder noise_sizes.spice]] \
        [dict get [lnameas::read_figures [file join $folder estimate.txt] {nf_dsb_db}] nf_dsb_db] \
        [regexp -line {^off_density_nv = 69.2000$} $output]
} -result {0 1 22.2 1}

test post-size-missing "a size step without the estimate's figures is refused" -body {
    set folder [file join $scratch size-missing]
    file mkdir $folder
    lassign [run_post [list size [file join $scratch absent.log] $folder]] status output
    list $status [file exists [file join $folder noise_sizes.spice]]
} -result {1 0}

file delete -force $scratch
cleanupTests
