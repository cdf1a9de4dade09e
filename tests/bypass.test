# Bypass bench tests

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

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-bypass-[pid]]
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

# Run a post script as the sign-off tool does
proc run_post {bench arguments} {
    global root scratch
    set stdout_path [file join $scratch post.stdout]
    set stderr_path [file join $scratch post.stderr]
    set command [list env -u SIGNOFF_DIR [info nameofexecutable] [file join $root benches post $bench.tcl] {*}$arguments]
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

# Figures of a run that must pass, or the reason that it did not
proc figures_of {bench arguments} {
    set result [run_post $bench $arguments]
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

# Hold each figure to {value tolerance}, and list those that miss
proc misses {figures expected} {
    if {[string match "exit *" $figures]} {
        return $figures
    }
    set errors {}
    dict for {name bound} $expected {
        lassign $bound value tolerance
        if {![dict exists $figures $name]} {
            lappend errors "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend errors "$name [dict get $figures $name] against $value"
        }
    }
    return $errors
}

# Draw steps between 0.6 and 1 times the largest step and end on the stop time.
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

set pi [expr {acos(-1.0)}]
set sp_header {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2}
set bypass_options {-start 5.15e9 -stop 5.35e9 -points 21}

# Two-ports of the three modes
puts "writing synthetic bypass, off and high-gain two-ports"

# With x from -1 at 5.15 GHz to +1 at 5.35 GHz (or the reverse when mirrored), bypass
# S21 is 0.40 - 0.03 x - 0.02 x^2, lowest at x = 1 (0.35) and highest at x = -0.75;
# S11 is 0.25 + 0.05 x, off S21 is 0.05 + 0.02 x. S12 differs from S21 in every mode
# to catch a swapped column. The noise adds 5.3 times 4kT R at 5.25 GHz.
proc polar {magnitude angle} {
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

proc write_bypass {folder {sign 1}} {
    file mkdir $folder
    set four_ktr [expr {4.0 * 1.380649e-23 * 290.0 * 50.0}]
    set bypass {}
    set off {}
    set noise {}
    for {set index 0} {$index <= 20} {incr index} {
        set frequency [expr {5.15e9 + $index * 10e6}]
        set x [expr {$sign * ($index - 10) / 10.0}]
        set s21 [polar [expr {0.40 - 0.03 * $x - 0.02 * $x * $x}] [expr {-1.0 - 2.0 * $x}]]
        set s12 [polar [expr {0.5 * (0.40 - 0.03 * $x - 0.02 * $x * $x)}] [expr {-1.0 - 2.0 * $x}]]
        set s11 [polar [expr {0.25 + 0.05 * $x}] [expr {0.5 + $x}]]
        lappend bypass [list $frequency {*}$s11 {*}$s21 {*}$s12 0.2 0.0]
        lappend off [list $frequency 0.9 0.1 {*}[polar [expr {0.05 + 0.02 * $x}] 2.0] 0.3 0.0 0.8 0.0]
        set excess [expr {$index == 10 ? 5.3 : 2.0 + abs($x)}]
        lappend noise [list $frequency [expr {sqrt($excess * $four_ktr)}] [expr {1e-9 * (1.0 + $x * $x)}]]
    }
    write_table [file join $folder bypass_sp.dat] $::sp_header $bypass
    write_table [file join $folder bypass_off.dat] $::sp_header $off
    write_table [file join $folder bypass_hg.dat] $::sp_header {{5.25e9 0.1 0.0 5.0 3.0 0.02 0.0 0.2 0.0}}
    write_table [file join $folder bypass_noise.dat] {frequency inoise_spectrum onoise_spectrum} $noise
    return $folder
}

write_bypass [file join $scratch bypass]
write_bypass [file join $scratch bypass-mirrored] -1

set bypass_expected [dict create \
    s21_min_db [list [expr {20.0 * log10(0.35)}] 1e-4] \
    s11_max_db [list [expr {20.0 * log10(0.30)}] 1e-4] \
    s21_db [list [expr {20.0 * log10(0.40)}] 1e-4] \
    hg_s21_db [list [expr {10.0 * log10(34.0)}] 1e-4] \
    step_db [list [expr {10.0 * log10(34.0) - 20.0 * log10(0.40)}] 1e-4] \
    off_s21_max_db [list [expr {20.0 * log10(0.07)}] 1e-4] \
    nf_db [list [expr {10.0 * log10(6.3)}] 1e-4]]

test bypass-figures "bypass figures of a known two-port, worst at 5.35 GHz" -body {
    misses [figures_of bypass [list [file join $scratch bypass] {*}$bypass_options]] $bypass_expected
} -result {}

test bypass-figures-mirrored "bypass figures with the worst rows at 5.15 GHz" -body {
    misses [figures_of bypass [list [file join $scratch bypass-mirrored] {*}$bypass_options]] $bypass_expected
} -result {}

test bypass-names "bypass prints its figures in order" -body {
    dict keys [figures_of bypass [list [file join $scratch bypass] {*}$bypass_options]]
} -result {s21_min_db s11_max_db s21_db hg_s21_db step_db off_s21_max_db nf_db}

test bypass-band-db "in-band magnitudes skip the rows outside the band" -body {
    set path [file join $scratch band.dat]
    write_table $path $sp_header {
        {5.0e9 0 0 9 0 0 0 0 0} {5.15e9 0 0 0.5 0 0 0 0 0} {5.35e9 0 0 2 0 0 0 0 0} {5.5e9 0 0 0.01 0 0 0 0 0}
    }
    lmap value [lnameas::band_db [lnameas::read_table $path] S_2_1] {format %.4f $value}
} -result {-6.0206 6.0206}

test bypass-band-empty "a sweep with no in-band row fails" -body {
    set path [file join $scratch band-empty.dat]
    write_table $path $sp_header {{5.0e9 0 0 9 0 0 0 0 0} {5.5e9 0 0 0.01 0 0 0 0 0}}
    lnameas::band_db [lnameas::read_table $path] S_2_1
} -returnCodes error -match glob -result "*no row from 5.15 to 5.35 GHz*"

# Large-signal runs
puts "writing synthetic 0 dBm bypass, -22 dBm high-gain and two-tone runs"

# Bypass: the cubic 0.4 x - 0.0452 x^3 into a matched load at 0 dBm (0.6325 V EMF),
# against an ac gain of 0.4. The vce and mos columns spike before the window, and
# mos_sb_gd swings negative to -1.35 V. High gain carries mos peaks of 0.7 V and a
# given second peak.
set large_options {-from 0.5e-9 -until 3.2e-9 -step 2e-12 -pin 0 -hg-from 0.5e-9 -hg-until 3.2e-9 -hg-pin -22}
set iip3_options {-iip3-from 1e-9 -iip3-until 21.5e-9 -pin-strong 0 -pin-weak -6}
set bypass_large_options [list {*}$large_options {*}$iip3_options]
set strong_emf [expr {sqrt(8.0 * 50.0 * 1e-3)}]
set a1 0.4
set a3 0.0452

proc write_large_runs {folder hg_second {bypass_second -0.85}} {
    global pi a1 a3 strong_emf
    file mkdir $folder
    set omega [expr {2.0 * $pi * 5.25e9}]
    set header {time vout vemf vce_q1 vce_q2 vce_replica1 vce_replica2}
    set bypass {}
    set high_gain {}
    foreach time [uneven_times 3.2e-9 2e-12 41] {
        set early [expr {$time < 0.4e-9}]
        set phase [expr {$omega * $time}]
        set emf [expr {$strong_emf * sin($phase + 0.3)}]
        set vce [list [expr {$early ? 2.5 : 1.0 + 0.3 * sin($phase)}] [expr {0.9 - 0.55 * cos($phase + 1.0)}] 0.8 0.75]
        lappend bypass [list $time [expr {0.5 * ($a1 * $emf - $a3 * $emf ** 3)}] $emf {*}$vce \
            [expr {$early ? 2.6 : 1.1 + 0.2 * sin($phase)}] [expr {$bypass_second - 0.5 * cos($phase + 0.2)}]]
        set emf [expr {0.0502 * sin($phase)}]
        lappend high_gain [list $time [expr {5.0 * $emf}] $emf {*}$vce \
            [expr {$early ? 3.0 : 0.6 + 0.1 * sin($phase)}] [expr {$hg_second + 0.12 * cos($phase)}]]
    }
    write_table [file join $folder bypass_large.dat] [list {*}$header mos_sa_gb mos_sb_gd] $bypass
    write_table [file join $folder bypass_large_hg.dat] [list {*}$header mos_sb1_gs mos_sr1_gd] $high_gain
    write_table [file join $folder bypass_large_ac.dat] {frequency vout vout vemf vemf} {{5.25e9 0.12 0.16 1 0}}
}

# Two tones of 0 and -6 dBm each. The output's tones are 0.1 and 0.12 V at the strong
# level, falling with the EMF at the weak one, and its products fall with its cube.
proc write_two_tone {folder low_product high_product} {
    global pi strong_emf
    set tones {5.15e9 5.20e9 5.25e9 5.30e9}
    foreach name {strong weak} amplitude [list $strong_emf [expr {$strong_emf * 10.0 ** (-6.0 / 20.0)}]] {
        set ratio [expr {$amplitude / $strong_emf}]
        set levels [list [expr {$low_product * $ratio ** 3}] [expr {0.1 * $ratio}] [expr {0.12 * $ratio}] \
            [expr {$high_product * $ratio ** 3}]]
        set rows {}
        foreach time [uneven_times 21.5e-9 2e-12 43] {
            set emf [expr {$amplitude * (cos(2.0 * $pi * 5.20e9 * $time) + cos(2.0 * $pi * 5.25e9 * $time))}]
            set output [expr {$time < 0.8e-9 ? 0.5 : 0.0}]
            foreach tone $tones level $levels {
                set output [expr {$output + $level * cos(2.0 * $pi * $tone * $time + 0.4)}]
            }
            lappend rows [list $time $output $emf]
        }
        write_table [file join $folder bypass_iip3_$name.dat] {time vout vemf} $rows
    }
}

set large_folder [file join $scratch large-bypass-worse]
write_large_runs $large_folder 1.2
write_two_tone $large_folder 0.001 0.002
set large_hg_folder [file join $scratch large-hg-worse]
write_large_runs $large_hg_folder 1.3
write_two_tone $large_hg_folder 0.002 0.001

set gain [expr {20.0 * log10($a1 - 0.75 * $a3 * $strong_emf ** 2)}]
set large_expected [dict create \
    gain_db [list $gain 2e-3] \
    gain_drop_db [list [expr {20.0 * log10($a1) - $gain}] 2e-3] \
    vce_peak_v {1.45 2e-3} \
    mos_peak_v {1.35 2e-3} \
    mos_peak_bypass_v {1.35 2e-3} \
    mos_peak_hg_v {1.32 2e-3} \
    iip3_dbm [list [expr {10.0 * log10(0.12 / 0.002)}] 0.02] \
    iip3_low_dbm {20.0 0.02} \
    iip3_high_dbm [list [expr {10.0 * log10(0.12 / 0.002)}] 0.02] \
    fundamental_slope_low {1.0 0.01} \
    intermod_slope_low {3.0 0.01} \
    fundamental_slope_high {1.0 0.01} \
    intermod_slope_high {3.0 0.01}]

test bypass-large-figures "compression, swings and intercept with bypass the worse MOS run" -body {
    misses [figures_of bypass_large [list $large_folder {*}$bypass_large_options]] $large_expected
} -result {}

test bypass-large-hg-worse "the high-gain run holds the worse MOS swing and the low tone the worse intercept" -body {
    set expected $large_expected
    dict set expected mos_peak_v {1.42 2e-3}
    dict set expected mos_peak_hg_v {1.42 2e-3}
    dict set expected iip3_dbm [list [expr {10.0 * log10(0.1 / 0.002)}] 0.02]
    dict set expected iip3_low_dbm [list [expr {10.0 * log10(0.1 / 0.002)}] 0.02]
    dict set expected iip3_high_dbm [list [expr {10.0 * log10(0.12 / 0.001)}] 0.02]
    misses [figures_of bypass_large [list $large_hg_folder {*}$bypass_large_options]] $expected
} -result {}

test bypass-large-names "bypass_large prints its figures in order" -body {
    dict keys [figures_of bypass_large [list $large_folder {*}$bypass_large_options]]
} -result {gain_db gain_drop_db vce_peak_v mos_peak_v mos_peak_bypass_v mos_peak_hg_v iip3_dbm iip3_low_dbm fundamental_slope_low intermod_slope_low iip3_high_dbm fundamental_slope_high intermod_slope_high}

proc worst_pair {folder} {
    set text [dict get [run_post bypass_large [list $folder {*}$::bypass_large_options]] stdout]
    if {![regexp -line {^worst MOS terminal pair: (\S+) in ([a-z ]+), (\S+) V$} $text -> column mode peak]} {
        return "no worst pair printed"
    }
    list $column $mode [format %.2f $peak]
}

test bypass-large-worst-bypass "the worst MOS pair is named, in bypass" -body {
    worst_pair $large_folder
} -result {mos_sb_gd bypass 1.35}

test bypass-large-worst-hg "the worst MOS pair is named, in high gain" -body {
    worst_pair $large_hg_folder
} -result {mos_sr1_gd {high gain} 1.42}

# The mos peak on tables read directly, the runs in both orders
foreach {name first second} {bypass-first bypass "high gain" hg-first "high gain" bypass} {
    test mos-peak-$name "the highest MOS swing over two runs, $name" -body {
        set runs [dict create \
            bypass [list bypass [lnameas::read_table [file join $large_folder bypass_large.dat]] 0.5e-9] \
            "high gain" [list "high gain" [lnameas::read_table [file join $large_hg_folder bypass_large_hg.dat]] 0.5e-9]]
        lassign [lnameas::mos_peak [list [dict get $runs $first] [dict get $runs $second]]] peak mode column
        list [format %.2f $peak] $mode $column
    } -result {1.42 {high gain} mos_sr1_gd}
}

test mos-peak-window "a spike before the window does not count" -body {
    set table [lnameas::read_table [file join $large_folder bypass_large.dat]]
    list [format %.2f [lindex [lnameas::mos_peak [list [list bypass $table 0.5e-9]]] 0]] \
        [format %.2f [lindex [lnameas::mos_peak [list [list bypass $table 0.0]]] 0]]
} -result {1.35 2.60}

# Refusals
puts "testing missing, short and garbled bypass data"

# Copy a good folder and spoil one of its files.
proc spoil {source target file damage} {
    file delete -force $target
    file copy $source $target
    set path [file join $target $file]
    set lines [split [string trimright [read_text $path] \n] \n]
    switch -- $damage {
        absent {
            file delete $path
            return $target
        }
        tail {
            set lines [lrange $lines 0 end-1]
        }
        middle {
            set row [expr {[llength $lines] / 2}]
            set lines [lreplace $lines $row $row]
        }
        word {
            set row [expr {min(2, [llength $lines] - 1)}]
            set fields [regexp -all -inline {\S+} [lindex $lines $row]]
            lset lines $row [join [lreplace $fields 1 1 1.2.3e-4] "  "]
        }
        mos {
            lset lines 0 [regsub -all {\mmos_} [lindex $lines 0] {swing_}]
        }
    }
    write_text $path "[join $lines \n]\n"
    return $target
}

foreach {bench source file damages} [list \
    bypass [file join $scratch bypass] bypass_sp.dat {absent tail middle word} \
    bypass [file join $scratch bypass] bypass_off.dat {absent tail middle word} \
    bypass [file join $scratch bypass] bypass_noise.dat {absent tail middle word} \
    bypass [file join $scratch bypass] bypass_hg.dat {absent tail word} \
    bypass_large $large_folder bypass_large_ac.dat {absent tail word} \
    bypass_large $large_folder bypass_large.dat {absent tail middle word mos} \
    bypass_large $large_folder bypass_large_hg.dat {absent tail middle word mos} \
    bypass_large $large_folder bypass_iip3_strong.dat {absent tail middle word} \
    bypass_large $large_folder bypass_iip3_weak.dat {absent tail middle word} \
] {
    set arguments [expr {$bench eq "bypass" ? $bypass_options : $bypass_large_options}]
    foreach damage $damages {
        if {$damage ni {tail middle}} {
            set pattern [dict get {
                absent "*does not exist*"
                word "*'1.2.3e-4'*not a finite number*"
                mos "*no column matching mos_*"
            } $damage]
        } else {
            if {$file in {bypass_hg.dat bypass_large_ac.dat}} {
                set pattern "*has a header and no data*"
            } elseif {$bench eq "bypass"} {
                set pattern "*holds 20 rows, the sweep has 21*"
            } elseif {$damage eq "tail"} {
                set pattern "*ends at * ns, the run at *"
            } else {
                set pattern "*skips from * to * ns, more than the largest step*"
            }
        }
        set target [spoil $source [file join $scratch spoiled-[file rootname $file]-$damage] $file $damage]
        test refuse-$bench-[file rootname $file]-$damage "$bench refuses $file: $damage" -body {
            refusal $bench [list $target {*}$arguments] $pattern
        } -result {1 1 0}
    }
}

test refuse-bypass-hg-frequency "bypass whose high-gain row is off 5.25 GHz" -body {
    set target [spoil [file join $scratch bypass] [file join $scratch bypass-hg-off] bypass_hg.dat none]
    write_table [file join $target bypass_hg.dat] $sp_header {{5.2e9 0.1 0.0 5.0 3.0 0.02 0.0 0.2 0.0}}
    refusal bypass [list $target {*}$bypass_options] "*starts at 5.2 GHz, the sweep at 5.25 GHz*"
} -result {1 1 0}

test refuse-bypass-large-pin "bypass_large told the wrong bypass level" -body {
    refusal bypass_large [list $large_folder {*}$bypass_large_options -pin -6] "*not the -6.00 dBm given by -pin*"
} -result {1 1 0}

test refuse-bypass-large-hg-pin "bypass_large told the wrong high-gain level" -body {
    refusal bypass_large [list $large_folder {*}$bypass_large_options -hg-pin -30] "*not the -30.00 dBm given by -pin*"
} -result {1 1 0}

test refuse-bypass-large-pin-weak "bypass_large told the wrong weak two-tone level" -body {
    refusal bypass_large [list $large_folder {*}$bypass_large_options -pin-weak -10] "*not the -10.00 dBm given by -pin*"
} -result {1 1 0}

test refuse-bypass-large-no-hg "bypass_large without its high-gain options" -body {
    refusal bypass_large [list $large_folder -from 0.5e-9 -until 3.2e-9 -step 2e-12 -pin 0 {*}$iip3_options] "*option -hg-from is required*"
} -result {1 1 0}

file delete -force $scratch
cleanupTests
