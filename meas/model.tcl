# LNA behavioural model

# Peak incident envelope of a source EMF behind a matched resistance
proc lnameas::incident_peak {emf} {
    expr {[cabs $emf] / 2.0}
}

proc lnameas::envelope_gain {gain k3 x} {
    cmul $gain [csub {1.0 0.0} [cmul $k3 [list [expr {$x * $x}] 0.0]]]
}

# Fit g(x) = g0 (1 - k3 x^2) through a weak and a strong level, each {x gain}.
# The ratio of the two gains cancels any offset that both share, such as the
# transient's own error against the small-signal S21.
proc lnameas::cubic_fit {weak strong} {
    lassign $weak weak_x weak_gain
    lassign $strong strong_x strong_gain
    if {!($weak_x > 0) || !($strong_x > $weak_x)} {
        fail "the fit needs 0 < weak x < strong x, not $weak_x and $strong_x"
    }
    set ratio [cdiv $strong_gain $weak_gain]
    set numerator [csub {1.0 0.0} $ratio]
    set denominator [csub [list [expr {$strong_x ** 2}] 0.0] [cmul $ratio [list [expr {$weak_x ** 2}] 0.0]]]
    set k3 [cdiv $numerator $denominator]
    set small_signal [cdiv $weak_gain [csub {1.0 0.0} [cmul $k3 [list [expr {$weak_x ** 2}] 0.0]]]]
    dict create k3 $k3 small_signal $small_signal
}

proc lnameas::tran_offset_db {small_signal s21} {
    expr {abs([db20 [cabs $small_signal]] - [db20 [cabs $s21]])}
}

# Complex variance of the incident wave of a matched source at 290 K, sampled at fs
proc lnameas::source_noise_variance {fs} {
    variable boltzmann
    variable reference_kelvin
    variable load_ohms
    if {!($fs > 0)} {
        fail "sample rate $fs is not positive"
    }
    expr {2.0 * $boltzmann * $reference_kelvin * $load_ohms * $fs}
}

# Draw complex Gaussian samples {re im} of the given complex variance
proc lnameas::gaussian_samples {count variance seed} {
    variable pi
    if {$count < 1 || !($variance >= 0)} {
        fail "cannot draw $count samples of variance $variance"
    }
    expr {srand($seed)}
    set sigma [expr {sqrt($variance / 2.0)}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set radius [expr {$sigma * sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * $pi * rand()}]
        lappend samples [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }
    return $samples
}

# Tone at an exact bin of complex samples, and the mean power beside it
proc lnameas::tone_fit {samples bin} {
    variable pi
    set count [llength $samples]
    if {$count < 16} {
        fail "$count samples are too few for a tone fit"
    }
    if {$bin < 1 || $bin >= $count} {
        fail "bin $bin lies outside 1 to [expr {$count - 1}]"
    }
    set step [expr {2.0 * $pi * $bin / $count}]
    set sum_re 0.0
    set sum_im 0.0
    set energy 0.0
    set index 0
    foreach sample $samples {
        lassign $sample re im
        set angle [expr {$step * $index}]
        set cosine [expr {cos($angle)}]
        set sine [expr {sin($angle)}]
        set sum_re [expr {$sum_re + $re * $cosine + $im * $sine}]
        set sum_im [expr {$sum_im + $im * $cosine - $re * $sine}]
        set energy [expr {$energy + $re * $re + $im * $im}]
        incr index
    }
    set amplitude [list [expr {$sum_re / $count}] [expr {$sum_im / $count}]]
    set residual [expr {$energy / $count - [cabs $amplitude] ** 2}]
    if {!($residual > 0)} {
        fail "no power lies beside the tone"
    }
    dict create amplitude $amplitude residual $residual
}

proc lnameas::tone_snr_db {samples bin} {
    set fit [tone_fit $samples $bin]
    db10 [expr {[cabs [dict get $fit amplitude]] ** 2 / [dict get $fit residual]}]
}

# Noise figure of a model from its input and output samples around one tone
proc lnameas::model_nf_db {input output bin} {
    if {[llength $input] != [llength $output]} {
        fail "[llength $input] input samples against [llength $output] output samples"
    }
    expr {[tone_snr_db $input $bin] - [tone_snr_db $output $bin]}
}

# Peak incident envelope for an available power in dBm
proc lnameas::incident_for {pin} {
    variable load_ohms
    expr {sqrt(2.0 * $load_ohms * 1e-3 * 10.0 ** ($pin / 10.0))}
}

# Complex tone at an exact bin
proc lnameas::tone_samples {count bin amplitude} {
    variable pi
    set step [expr {2.0 * $pi * $bin / $count}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        lappend samples [list [expr {$amplitude * cos($step * $index)}] [expr {$amplitude * sin($step * $index)}]]
    }
    return $samples
}

proc lnameas::add_samples {first second} {
    if {[llength $first] != [llength $second]} {
        fail "cannot add [llength $first] samples to [llength $second]"
    }
    lmap a $first b $second {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
}

# Mean output over the first input sample, for a constant input
proc lnameas::mean_gain {input output} {
    if {![llength $output] || [llength $input] != [llength $output]} {
        fail "[llength $input] input samples against [llength $output] output samples"
    }
    set sum_re 0.0
    set sum_im 0.0
    foreach y $output {
        set sum_re [expr {$sum_re + [lindex $y 0]}]
        set sum_im [expr {$sum_im + [lindex $y 1]}]
    }
    set count [llength $output]
    cdiv [list [expr {$sum_re / $count}] [expr {$sum_im / $count}]] [lindex $input 0]
}

# Run several decks, at most workers at once, and refuse any error in a log
# A failed run stops the start of further decks, and the runs already going
# are waited for, so that no ngspice outlives the bench.
proc lnameas::run_spices {folder names {workers 2}} {
    variable spice_finished
    if {!([string is integer -strict $workers] && $workers >= 1)} {
        fail "the number of parallel runs must be a positive integer, not '$workers'"
    }
    set spice_finished {}
    set queue $names
    set running [dict create]
    set failures {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && ![llength $failures] && [dict size $running] < $workers} {
            set queue [lassign $queue name]
            puts "running ngspice on $name.sp"
            flush stdout
            set channel [open |[list sh -c {cd "$1" && exec ngspice -b "$2" >"$3" 2>&1} sh $folder $name.sp $name.log] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list lnameas::spice_readable $channel]
            dict set running $channel $name
        }
        if {![dict size $running]} {
            break
        }
        if {![llength $spice_finished]} {
            vwait lnameas::spice_finished
        }
        set done $spice_finished
        set spice_finished {}
        foreach channel $done {
            set name [dict get $running $channel]
            dict unset running $channel
            set log [file join $folder $name.log]
            fconfigure $channel -blocking 1
            if {[catch {close $channel} message]} {
                lappend failures "ngspice failed on $name.sp: $message; see $log"
                continue
            }
            set found [spice_error [slurp $log]]
            if {$found ne ""} {
                lappend failures "ngspice reported '$found' on $name.sp; see $log"
                continue
            }
            puts "finished $name.sp"
            flush stdout
        }
    }
    if {[llength $failures]} {
        fail [join $failures "\n"]
    }
}

proc lnameas::spice_readable {channel} {
    variable spice_finished
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend spice_finished $channel
    }
}

# Compile the model drive with parameters {NAME value ...}
proc lnameas::compile_model {root target parameters} {
    set overrides {}
    foreach {name value} $parameters {
        if {$name ne "SEED"} {
            set value [format %.10e $value]
        }
        lappend overrides -P model_drive.$name=$value
    }
    set sources [list [file join $root model lna_model.sv] [file join $root benches model_drive.sv]]
    if {[catch {exec iverilog -g2012 {*}$overrides -o $target {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }
}

# Run the compiled model on complex samples in one mode and return its output samples
proc lnameas::run_model {program folder name samples {mode high_gain}} {
    set stimulus [file join $folder $name.in]
    set response [file join $folder $name.out]
    set channel [open $stimulus w]
    foreach sample $samples {
        puts $channel [format "%.12e %.12e" {*}$sample]
    }
    close $channel
    puts "driving the model in $mode with [llength $samples] samples ($name)"
    flush stdout
    if {[catch {exec vvp -n $program +stimulus=$stimulus +response=$response +mode=$mode \
            >& [file join $folder $name.log]} message]} {
        fail "the model run $name failed: $message; see [file join $folder $name.log]"
    }
    if {[regexp -line {^.*\mERROR\M.*$} [slurp [file join $folder $name.log]] line]} {
        fail "the model run $name reported '$line'; see [file join $folder $name.log]"
    }
    set table [read_table $response]
    set output [lmap re [dict get $table columns y_re] im [dict get $table columns y_im] {list $re $im}]
    if {[llength $output] != [llength $samples]} {
        fail "$response holds [llength $output] samples, the stimulus [llength $samples]"
    }
    return $output
}

# A number with four decimals, or the text as it came where it is none
# format refuses NaN, so a garbled figure would otherwise hide the message.
proc lnameas::number_text {value} {
    if {[string is double -strict $value] && $value == $value} {
        return [format %.4f $value]
    }
    return $value
}

# Refuse a transient that stands too far off its mode's S21
proc lnameas::check_tran_offset {offset mode} {
    variable tran_offset_limit_db
    if {!([string is double -strict $offset] && $offset < $tran_offset_limit_db)} {
        fail [format "the %s transient stands %s dB off S21, the fit holds it under %.2f dB" \
            $mode [number_text $offset] $tran_offset_limit_db]
    }
    return $offset
}

# Hold the model's agreement with the transistors
proc lnameas::check_model {figures} {
    variable tran_offset_limit_db
    variable nf_agreement_db
    foreach name {tran_offset_db nf_model_db nf_transistor_db} {
        if {![dict exists $figures $name]} {
            fail "the model check needs $name"
        }
    }
    set offset [dict get $figures tran_offset_db]
    if {!([string is double -strict $offset] && $offset < $tran_offset_limit_db)} {
        fail [format "the transient stands %s dB off S21, the fit holds it under %.2f dB" \
            [number_text $offset] $tran_offset_limit_db]
    }
    set difference [expr {[dict get $figures nf_model_db] - [dict get $figures nf_transistor_db]}]
    if {!(abs($difference) <= $nf_agreement_db)} {
        fail [format "the model's NF of %.3f dB is %.3f dB from the transistors' %.3f dB, more than %.2f dB" \
            [dict get $figures nf_model_db] $difference [dict get $figures nf_transistor_db] $nf_agreement_db]
    }
    return $difference
}
