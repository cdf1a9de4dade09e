# Bench post script tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-post-[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $channel
}

# Run a post script as the sign-off tool does, with SIGNOFF_DIR only where given.
proc run_post {bench arguments {environment {}}} {
    global root scratch
    set stdout_path [file join $scratch post.stdout]
    set stderr_path [file join $scratch post.stderr]
    set command [list env -u SIGNOFF_DIR {*}$environment [info nameofexecutable] \
        [file join $root benches post $bench.tcl] {*}$arguments]
    set status 0
    if {[catch {exec {*}$command > $stdout_path 2> $stderr_path} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    dict create status $status stdout [read_text $stdout_path] stderr [read_text $stderr_path]
}

proc figure_lines {text} {
    regexp -all -inline -line {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+]?[0-9.]+.*$} $text
}

# Return the figures of a run that must pass, or the reason that it did not.
proc figures_of {bench arguments {environment {}}} {
    set result [run_post $bench $arguments $environment]
    if {[dict get $result status] != 0} {
        return "exit [dict get $result status]: [string trim [dict get $result stderr]]"
    }
    set figures [dict create]
    foreach line [figure_lines [dict get $result stdout]] {
        if {![regexp {^([a-z][a-z0-9_]*) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            return "badly printed figure: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# A run that must fail exits non-zero, says why on stderr and prints no figure.
proc refusal {bench arguments pattern} {
    set result [run_post $bench $arguments]
    list [expr {[dict get $result status] != 0}] \
        [string match -nocase $pattern [dict get $result stderr]] \
        [llength [figure_lines [dict get $result stdout]]]
}

set pi [expr {acos(-1.0)}]
set sp_header {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2}

# Draw steps between 0.6 and 1 times the largest step, so that a dropped row
# leaves a gap over it, and end on the stop time as ngspice does.
proc uneven_times {stop step seed} {
    expr {srand($seed)}
    set times {}
    set time 0.0
    while {$time < $stop} {
        lappend times $time
        set time [expr {$time + $step * (0.6 + 0.4 * rand())}]
    }
    lappend times $stop
    return $times
}

# Bench options of the synthetic and case data
set sp_options {-start 0.5e9 -stop 15e9 -points 10}
set noise_options {-start 5.2e9 -stop 5.3e9 -points 3}
set supply_options {-start 5.15e9 -stop 5.35e9 -points 3}
set large_options {-from 0.5e-9 -until 3.2e-9 -step 1e-12 -pin -22}
set power_options {-from 1e-9 -until 5e-9 -step 2e-12}
set iip3_options {-from 1e-9 -until 21.5e-9 -step 2e-12 -pin -30 -pin-weak -36}

# Build the synthetic benches
puts "writing synthetic large, power and iip3 data"

# Large: the cubic 10 x - 266 x^3 into a matched load at -22 dBm, settled after 0.5 ns.
set large_amplitude 0.0502
set a1 10.0
set a3 266.0
set folder [file join $scratch large]
file mkdir $folder
set omega [expr {2.0 * $pi * 5.25e9}]
set rows {}
foreach time [uneven_times 3.2e-9 1e-12 21] {
    set emf [expr {$large_amplitude * sin($omega * $time + 0.3)}]
    set output [expr {0.5 * ($a1 * $emf - $a3 * $emf ** 3) + ($time < 0.4e-9 ? 0.2 : 0.0)}]
    set first [expr {$time < 0.4e-9 ? 2.5 : 1.0 + 0.3 * sin($omega * $time)}]
    set second [expr {0.9 - 0.55 * cos($omega * $time + 1.0)}]
    lappend rows [list $time $output $emf $first $second]
}
write_table [file join $folder large.dat] {time vout vemf vce_q1 vce_q2} $rows
write_table [file join $folder large_ac.dat] {frequency vout vout vemf vemf} {{5.25e9 3 4 1 0}}

# Power: 1.2 V and 6.5 mA with a 1 GHz ripple of 1 mA, after a start-up surge, settling
# with a time constant tau. Each half of the 1 to 5 ns window holds two whole ripple cycles.
proc write_power {name tau {sign 1}} {
    global scratch pi
    set folder [file join $scratch $name]
    file mkdir $folder
    set ripple [expr {2.0 * $pi * 1e9}]
    set rows {}
    foreach time [uneven_times 5e-9 2e-12 23] {
        set voltage [expr {$time < 0.3e-9 ? 1.2 * $time / 0.3e-9 : 1.2}]
        set current [expr {$time < 0.3e-9 ? 0.05 : 6.5e-3 * (1.0 - 0.05 * exp(-$time / $tau)) + 1e-3 * sin($ripple * $time)}]
        lappend rows [list $time $voltage [expr {$sign * $current}]]
    }
    write_table [file join $folder power.dat] {time vsup isup} $rows
    return $folder
}
write_power power 0.3e-9
write_power power-negative 0.3e-9 -1
write_power power-unsettled 1e-9
set power_expected [expr {1000.0 * 1.2 * 6.5e-3 * (1.0 - 0.05 * 0.3e-9 * (exp(-1.0 / 0.3) - exp(-5.0 / 0.3)) / 4e-9)}]

# IIP3: tones of 20 mV EMF each (-30 dBm available) and of 10.02 mV (-36 dBm), with the
# output's tones and products set directly. At the weak level the tones fall by the EMF ratio
# and the products by its cube, unless other slopes are given.
proc write_two_tone {folder low_product high_product {fundamental_slope 1} {intermod_slope 3}} {
    global pi
    file mkdir $folder
    set tones {5.15e9 5.20e9 5.25e9 5.30e9}
    foreach name {strong weak} amplitude {0.02 0.01002} {
        set ratio [expr {$amplitude / 0.02}]
        set levels [list [expr {$low_product * $ratio ** $intermod_slope}] [expr {0.1 * $ratio ** $fundamental_slope}] \
            [expr {0.12 * $ratio ** $fundamental_slope}] [expr {$high_product * $ratio ** $intermod_slope}]]
        set rows {}
        foreach time [uneven_times 21.5e-9 2e-12 25] {
            set emf [expr {$amplitude * (cos(2.0 * $pi * 5.20e9 * $time) + cos(2.0 * $pi * 5.25e9 * $time))}]
            set output [expr {$time < 0.8e-9 ? 0.5 : 0.0}]
            foreach tone $tones level $levels {
                set output [expr {$output + $level * cos(2.0 * $pi * $tone * $time + 0.4)}]
            }
            lappend rows [list $time $output $emf]
        }
        write_table [file join $folder iip3_$name.dat] {time vout vemf} $rows
    }
}
write_two_tone [file join $scratch iip3-high-worse] 0.001 0.002
write_two_tone [file join $scratch iip3-low-worse] 0.002 0.001
write_two_tone [file join $scratch iip3-bent] 0.001 0.002 1 2.5
write_two_tone [file join $scratch iip3-compressed] 0.001 0.002 0.6 3

# Good data
puts "testing every post script on good data"

test post-sp "sp figures of tests/cases/sp" -body {
    figures_of sp [list [file join $root tests cases sp] {*}$sp_options]
} -result [list s21_min_db [format %.4f [expr {20.0 * log10(4.5)}]] s11_max_db [format %.4f [expr {20.0 * log10(0.316)}]] \
    s21_db [format %.4f [expr {20.0 * log10(5.0)}]] k_min [format %.4f [expr {0.79 / 0.8}]] delta_max 0.5000 \
    mu_min [format %.4f [expr {0.75 / (sqrt(0.13) + 0.4)}]] s21_peak_ghz 3.2000 \
    s21_2g45_rejection_db [format %.4f [expr {20.0 * log10(4.5)}]] \
    gamma_opt_mag 0.3000 gamma_opt_deg 120.0000 nfmin_db 1.5000 rn_ohm 12.5000]

test post-sp-environment "sp reads SIGNOFF_DIR when no folder is given" -body {
    dict get [figures_of sp $sp_options [list SIGNOFF_DIR=[file join $root tests cases sp]]] s21_db
} -result [format %.4f [expr {20.0 * log10(5.0)}]]

test post-noise "noise figure of an added noise of twice 4kT R" -body {
    figures_of noise [list [file join $root tests cases noise] {*}$noise_options]
} -result [list nf_db [format %.4f [expr {10.0 * log10(3.0)}]]]

test post-noise-resistance "noise figure against a 100 ohm source" -body {
    figures_of noise [list [file join $root tests cases noise] -source-resistance 100 {*}$noise_options]
} -result [list nf_db [format %.4f [expr {10.0 * log10(2.0)}]]]

test post-supply "supply drop from complex S21 at 5.25 GHz" -body {
    figures_of supply [list [file join $root tests cases supply] {*}$supply_options]
} -result [list s21_high_db [format %.4f [expr {20.0 * log10(8.0)}]] \
    s21_nominal_db [format %.4f [expr {20.0 * log10(7.5)}]] \
    s21_low_db [format %.4f [expr {20.0 * log10(7.0)}]] \
    s21_drop_db [format %.4f [expr {20.0 * log10(8.0 / 7.0)}]]]

test post-supply-signed "supply drop keeps its sign" -body {
    set folder [file join $scratch supply-reversed]
    file mkdir $folder
    file copy -force [file join $root tests cases supply supply_high.dat] [file join $folder supply_low.dat]
    file copy -force [file join $root tests cases supply supply_low.dat] [file join $folder supply_high.dat]
    file copy -force [file join $root tests cases supply supply_nominal.dat] $folder
    dict get [figures_of supply [list $folder {*}$supply_options]] s21_drop_db
} -result [format %.4f [expr {-20.0 * log10(8.0 / 7.0)}]]

test post-large "compression of the cubic, the largest |vce| and the lowest vce" -body {
    set figures [figures_of large [list [file join $scratch large] {*}$large_options]]
    set gain [expr {20.0 * log10($a1 - 0.75 * $a3 * $large_amplitude ** 2)}]
    list [dict keys $figures] \
        [expr {abs([dict get $figures gain_db] - $gain) < 0.002}] \
        [dict get $figures s21_db] \
        [expr {abs([dict get $figures gain_drop_db] - (20.0 - $gain)) < 0.002}] \
        [dict get $figures vce_peak_v] \
        [expr {abs([dict get $figures vce_trough_v] - 0.35) < 2e-3}]
} -result {{gain_db s21_db gain_drop_db vce_peak_v vce_trough_v} 1 20.0000 1 1.4500 1}

test post-power "mean supply power after the surge" -body {
    dict get [figures_of power [list [file join $scratch power] {*}$power_options]] power_mw
} -match near -result [list $power_expected 2e-4]

# With tau = 1 ns the halves of the window differ by 0.69 %, and with 0.3 ns by 0.03 %.
test refuse-power-unsettled "power that still settles in its window" -body {
    refusal power [list [file join $scratch power-unsettled] {*}$power_options] "*has not settled*"
} -result {1 1 0}

# Each side is Pin + 10 log10 of its fundamental over its product amplitude, the same at
# both levels. The products sit 40 dB under the tones, so uneven steps leak about 0.005 dB
# into them.
proc intercepts_near {expected actual} {
    set names {iip3_dbm iip3_low_dbm fundamental_slope_low intermod_slope_low iip3_high_dbm fundamental_slope_high intermod_slope_high}
    if {[llength $actual] != 14 || [dict keys $actual] ne $names} {
        return 0
    }
    lassign $expected worst low high
    foreach name $names value [list $worst $low 1.0 3.0 $high 1.0 3.0] {
        if {abs([dict get $actual $name] - $value) > 0.02} {
            return 0
        }
    }
    return 1
}
customMatch intercepts intercepts_near

test post-iip3-high "intercepts with the high side worse" -body {
    figures_of iip3 [list [file join $scratch iip3-high-worse] {*}$iip3_options]
} -match intercepts -result [list [expr {-30.0 + 10.0 * log10(0.12 / 0.002)}] \
    [expr {-30.0 + 10.0 * log10(0.1 / 0.001)}] [expr {-30.0 + 10.0 * log10(0.12 / 0.002)}]]

test post-iip3-low "intercepts with the low side worse" -body {
    figures_of iip3 [list [file join $scratch iip3-low-worse] {*}$iip3_options]
} -match intercepts -result [list [expr {-30.0 + 10.0 * log10(0.1 / 0.002)}] \
    [expr {-30.0 + 10.0 * log10(0.1 / 0.002)}] [expr {-30.0 + 10.0 * log10(0.12 / 0.001)}]]

test refuse-iip3-bent "iip3 whose products rise 2.5 dB/dB" -body {
    refusal iip3 [list [file join $scratch iip3-bent] {*}$iip3_options] "*third-order product rises 2.5* dB/dB, not 3*"
} -result {1 1 0}

test refuse-iip3-compressed "iip3 whose tones rise 0.6 dB/dB" -body {
    refusal iip3 [list [file join $scratch iip3-compressed] {*}$iip3_options] "*low tone rises 0.6* dB/dB, not 1*"
} -result {1 1 0}

# Missing and garbled ngspice output
puts "testing missing and garbled ngspice output on every post script"

# Copy a good folder and spoil one of its files.
proc spoil {source target file damage column} {
    file delete -force $target
    file copy $source $target
    set path [file join $target $file]
    set lines [split [string trimright [read_text $path] \n] \n]

    # Damage the second data row, or the first where there is one
    set row [expr {min(2, [llength $lines] - 1)}]
    switch -- $damage {
        absent {
            file delete $path
            return
        }
        empty {
            set lines {}
        }
        header-only {
            set lines [lrange $lines 0 0]
        }
        word {
            set fields [regexp -all -inline {\S+} [lindex $lines $row]]
            lset lines $row [join [lreplace $fields 1 1 error] "  "]
        }
        missing-column {
            lset lines 0 [regsub -all "(^|\\s)($column)(?=\\s|$)" [lindex $lines 0] {\1renamed_\2}]
        }
        short-row {
            set fields [regexp -all -inline {\S+} [lindex $lines $row]]
            lset lines $row [join [lrange $fields 0 end-1] "  "]
        }
        nan {
            set fields [regexp -all -inline {\S+} [lindex $lines $row]]
            lset lines $row [join [lreplace $fields end end nan] "  "]
        }
        tail {
            set lines [lrange $lines 0 end-1]
        }
        middle {
            set row [expr {[llength $lines] / 2}]
            set lines [lreplace $lines $row $row]
        }
    }
    write_text $path [expr {[llength $lines] ? "[join $lines \n]\n" : ""}]
}

set damages {
    absent "*does not exist*"
    empty "*is empty*"
    header-only "*no data*"
    word "*'error'*not a finite number*"
    missing-column "*no column*"
    short-row "*fields*header has*"
    nan "*'nan'*not a finite number*"
}

# A sweep that lost a row holds too few, and a transient ends early or skips.
set sweep_damages {
    tail "*holds * rows, the sweep has *"
    middle "*holds * rows, the sweep has *"
}
set run_damages {
    tail "*ends at * ns, the run at *"
    middle "*skips from * to * ns, more than the largest step*"
}

foreach {bench source file column arguments kind} [list \
    sp [file join $root tests cases sp] sp.dat S_2_1 $sp_options sweep \
    sp [file join $root tests cases sp] spnoise.dat SOpt $sp_options {} \
    noise [file join $root tests cases noise] noise.dat inoise_spectrum $noise_options sweep \
    supply [file join $root tests cases supply] supply_high.dat S_2_1 $supply_options sweep \
    supply [file join $root tests cases supply] supply_low.dat S_2_1 $supply_options sweep \
    supply [file join $root tests cases supply] supply_nominal.dat S_2_1 $supply_options sweep \
    large [file join $scratch large] large.dat vout $large_options run \
    large [file join $scratch large] large_ac.dat vemf $large_options {} \
    power [file join $scratch power] power.dat isup $power_options run \
    iip3 [file join $scratch iip3-high-worse] iip3_strong.dat vemf $iip3_options run \
    iip3 [file join $scratch iip3-high-worse] iip3_weak.dat vout $iip3_options run \
] {
    set cases $damages
    if {$kind ne ""} {
        lappend cases {*}[set ${kind}_damages]
    }
    foreach {damage pattern} $cases {
        set target [file join $scratch spoiled-$bench-$damage]
        spoil $source $target $file $damage $column
        test garbled-$bench-[file rootname $file]-$damage "$bench refuses $file: $damage" -body {
            refusal $bench [list $target {*}$arguments] $pattern
        } -result {1 1 0}
    }
}

# Data that parse but cannot give a figure
puts "testing data that cannot give a figure"

proc sp_without {frequencies} {
    global root scratch
    set target [file join $scratch sp-without-[join $frequencies -]]
    file mkdir $target
    set lines [split [string trimright [read_text [file join $root tests cases sp sp.dat]] \n] \n]
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[format %.4g [expr {[lindex $line 0] / 1e9}]] ni $frequencies} {
            lappend kept $line
        }
    }
    write_text [file join $target sp.dat] "[join $kept \n]\n"
    return $target
}

test refuse-sp-band "sp without a row in the band" -body {
    refusal sp [list [sp_without {5.15 5.2 5.3 5.35}] {*}$sp_options -points 6] "*no row from 5.15 to 5.35 GHz*"
} -result {1 1 0}

test refuse-sp-range "sp that stops short of 15 GHz" -body {
    refusal sp [list [sp_without {15}] -start 0.5e9 -stop 5.4e9 -points 9] "*stability figures need 0.5 to 15 GHz*"
} -result {1 1 0}

test refuse-sp-scale "sp whose scale does not increase" -body {
    set target [file join $scratch sp-unordered]
    file mkdir $target
    set lines [split [string trimright [read_text [file join $root tests cases sp sp.dat]] \n] \n]
    write_text [file join $target sp.dat] "[join [linsert [lreplace $lines 3 3] 5 [lindex $lines 3]] \n]\n"
    refusal sp [list $target {*}$sp_options] "*does not increase*"
} -result {1 1 0}

test refuse-sp-single-scale "sp written without wr_singlescale" -body {
    set target [file join $scratch sp-scales]
    file mkdir $target
    write_text [file join $target sp.dat] " frequency S_1_1 S_1_1 frequency S_2_1 S_2_1\n 1e9 0.1 0 1e9 5 0\n"
    refusal sp [list $target {*}$sp_options] "*repeats its scale*"
} -result {1 1 0}

test refuse-sp-vecnames "sp written without wr_vecnames" -body {
    set target [file join $scratch sp-numbers]
    file mkdir $target
    set lines [split [string trimright [read_text [file join $root tests cases sp sp.dat]] \n] \n]
    write_text [file join $target sp.dat] "[join [lrange $lines 1 end] \n]\n"
    refusal sp [list $target {*}$sp_options] "*no header of vector names*"
} -result {1 1 0}

test refuse-noise-row "noise without a row at 5.25 GHz" -body {
    set target [file join $scratch noise-off]
    file mkdir $target
    write_table [file join $target noise.dat] {frequency inoise_spectrum} {{5.2e9 1e-9} {5.2501e9 1e-9}}
    refusal noise [list $target -start 5.2e9 -stop 5.2501e9 -points 2] "*no row at 5.25 GHz*"
} -result {1 1 0}

test refuse-noise-resistance "noise against a source of zero ohms" -body {
    refusal noise [list [file join $root tests cases noise] -source-resistance 0 {*}$noise_options] "*not positive*"
} -result {1 1 0}

test refuse-large-late "large with the window after the data" -body {
    refusal large [list [file join $scratch large] {*}$large_options -from 5e-9] "*outside the data*"
} -result {1 1 0}

test refuse-large-early "large with the window before the data" -body {
    refusal large [list [file join $scratch large] {*}$large_options -from -1e-9] "*outside the data*"
} -result {1 1 0}

test refuse-large-short "large with less than one cycle after the start" -body {
    refusal large [list [file join $scratch large] {*}$large_options -from 3.1e-9] "*less than one period*"
} -result {1 1 0}

test refuse-large-sparse "large sampled too coarsely" -body {
    set target [file join $scratch large-sparse]
    file delete -force $target
    file copy [file join $scratch large] $target
    set lines [split [string trimright [read_text [file join $target large.dat]] \n] \n]
    set kept [list [lindex $lines 0]]
    for {set index 1} {$index < [llength $lines] - 1} {incr index 20} {
        lappend kept [lindex $lines $index]
    }
    lappend kept [lindex $lines end]
    write_text [file join $target large.dat] "[join $kept \n]\n"
    refusal large [list $target {*}$large_options -step 25e-12] "*too few points*"
} -result {1 1 0}

test refuse-large-vce "large without a vce column" -body {
    set target [file join $scratch large-novce]
    spoil [file join $scratch large] $target large.dat missing-column {vce_\S*}
    refusal large [list $target {*}$large_options] "*no column matching vce_*"
} -result {1 1 0}

test refuse-large-s21 "large whose S21 misses 5.25 GHz" -body {
    set target [file join $scratch large-nosp]
    file delete -force $target
    file copy [file join $scratch large] $target
    write_table [file join $target large_ac.dat] {frequency vout vout vemf vemf} {{5.0e9 3 4 1 0} {5.2e9 3 4 1 0}}
    refusal large [list $target {*}$large_options] "*does not reach 5.25 GHz*"
} -result {1 1 0}

test refuse-large-pin "large told the wrong input power" -body {
    refusal large [list [file join $scratch large] {*}$large_options -pin -20] "*not the -20.00 dBm given by -pin*"
} -result {1 1 0}

test refuse-power-negative "power drawn backwards" -body {
    refusal power [list [file join $scratch power-negative] {*}$power_options] "*not positive*"
} -result {1 1 0}

test refuse-power-late "power with the window after the data" -body {
    refusal power [list [file join $scratch power] {*}$power_options -from 6e-9] "*outside the data*"
} -result {1 1 0}

test refuse-iip3-pin "iip3 told the wrong input power" -body {
    refusal iip3 [list [file join $scratch iip3-high-worse] {*}$iip3_options -pin -22] "*not the -22.00 dBm given by -pin*"
} -result {1 1 0}

test refuse-iip3-pin-weak "iip3 told the wrong weak input power" -body {
    refusal iip3 [list [file join $scratch iip3-high-worse] {*}$iip3_options -pin-weak -30] "*not the -30.00 dBm given by -pin*"
} -result {1 1 0}

test refuse-iip3-short "iip3 with less than one beat after the start" -body {
    refusal iip3 [list [file join $scratch iip3-high-worse] {*}$iip3_options -from 5e-9] "*less than one period*"
} -result {1 1 0}

# Command lines
puts "testing command lines"

test refuse-no-folder "no folder and no SIGNOFF_DIR" -body {
    refusal sp {} "*no data folder*"
} -result {1 1 0}

test refuse-bad-folder "a folder that does not exist" -body {
    refusal sp [list [file join $scratch nowhere]] "*does not exist*"
} -result {1 1 0}

test refuse-no-from "large without -from" -body {
    refusal large [list [file join $scratch large] -until 3.2e-9 -step 1e-12 -pin -22] "*option -from is required*"
} -result {1 1 0}

test refuse-bad-from "large with a -from that is not a number" -body {
    refusal large [list [file join $scratch large] {*}$large_options -from soon] "*takes a number*"
} -result {1 1 0}

test refuse-no-points "sp without its sweep" -body {
    refusal sp [list [file join $root tests cases sp]] "*option -start is required*"
} -result {1 1 0}

test refuse-unknown-option "sp with an option it does not know" -body {
    refusal sp [list [file join $root tests cases sp] {*}$sp_options -from 1e-9] "*unknown option -from*"
} -result {1 1 0}

file delete -force $scratch
cleanupTests
