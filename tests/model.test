# Behavioural model tests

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

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-model-[pid]]
file delete -force $scratch
file mkdir $scratch

# Gain of a real cubic v_out = (1 + offset) (a1 v + a3 v^3) on a tone of
# incident peak x, through the same DFT and window as the model bench
proc cubic_level {x a1 a3 offset} {
    set omega [expr {2.0 * $lnameas::pi * $lnameas::center}]
    set times {}
    set emf {}
    set out {}
    for {set index 0} {$index <= 10527} {incr index} {
        set time [expr {80e-9 + $index * 1.9e-12}]
        set v [expr {$x * cos($omega * $time + 0.3)}]
        lappend times $time
        lappend emf [expr {2.0 * $v}]
        lappend out [expr {(1.0 + $offset) * ($a1 * $v + $a3 * $v ** 3)}]
    }
    lassign [lnameas::window $times 80e-9 [expr {1.0 / $lnameas::center}]] start end
    set emf_tone [lnameas::dft $times $emf $lnameas::center $start $end]
    set out_tone [lnameas::dft $times $out $lnameas::center $start $end]
    list [lnameas::incident_peak $emf_tone] [lnameas::cdiv [lnameas::cmul {2.0 0.0} $out_tone] $emf_tone]
}

# Fit on known envelopes
puts "testing the cubic fit on known envelopes"

test fit-envelope "the fit returns k3 and the offset gain of an exact envelope" -body {
    set gain {6.0 -2.0}
    set k3 {30.0 -4.0}
    set offset_gain [lnameas::cmul $gain {1.008 0.0}]
    set fit [lnameas::cubic_fit \
        [list 3.16e-3 [lnameas::envelope_gain $offset_gain $k3 3.16e-3]] \
        [list 1.26e-2 [lnameas::envelope_gain $offset_gain $k3 1.26e-2]]]
    list [format %.6f [lindex [dict get $fit k3] 0]] [format %.6f [lindex [dict get $fit k3] 1]] \
        [format %.6f [lnameas::tran_offset_db [dict get $fit small_signal] $gain]]
} -result {30.000000 -4.000000 0.069211}

test fit-order "the fit refuses a weak level above the strong one" -body {
    lnameas::cubic_fit {0.02 {5.0 0.0}} {0.01 {5.0 0.0}}
} -returnCodes error -match glob -result "*weak x < strong x*"

# Fit on sampled cubics
# For v_out = a1 v + a3 v^3 the fundamental is a1 x + 3/4 a3 x^3, so k3 is
# -3/4 a3 / a1. A factor of 2 in k3, or a lost 3/4, lies far outside 1 %.
puts "testing the cubic fit on sampled waveforms with a 0.086 dB offset"

set a1 7.0
set a3 -180.0
set expected_k3 [expr {-0.75 * $a3 / $a1}]
set weak [cubic_level [lnameas::incident_for -40] $a1 $a3 0.01]
set strong [cubic_level [lnameas::incident_for -28] $a1 $a3 0.01]

test fit-cubic "k3 of a sampled cubic" -body {
    lindex [dict get [lnameas::cubic_fit $weak $strong] k3] 0
} -match near -result [list $expected_k3 [expr {0.01 * $expected_k3}]]

test fit-cubic-phase "a real cubic has no imaginary k3" -body {
    lindex [dict get [lnameas::cubic_fit $weak $strong] k3] 1
} -match near -result [list 0.0 [expr {0.01 * $expected_k3}]]

test fit-offset "the offset is read apart from the cubic term" -body {
    lnameas::tran_offset_db [dict get [lnameas::cubic_fit $weak $strong] small_signal] [list $a1 0.0]
} -match near -result [list [expr {20.0 * log10(1.01)}] 1e-3]

test fit-doubled-cubic "a cubic twice as strong gives k3 twice as large" -body {
    set strong_doubled [cubic_level [lnameas::incident_for -28] $a1 [expr {2.0 * $a3}] 0.01]
    set weak_doubled [cubic_level [lnameas::incident_for -40] $a1 [expr {2.0 * $a3}] 0.01]
    set k3 [lindex [dict get [lnameas::cubic_fit $weak_doubled $strong_doubled] k3] 0]
    list [near [list $expected_k3 [expr {0.01 * $expected_k3}]] $k3] \
        [near [list [expr {2.0 * $expected_k3}] [expr {0.02 * $expected_k3}]] $k3]
} -result {0 1}

test fit-prediction "the fitted model predicts the cubic at -22 dBm" -body {
    set fit [lnameas::cubic_fit $weak $strong]
    set x [lnameas::incident_for -22]
    set model [lnameas::envelope_gain [dict get $fit small_signal] [dict get $fit k3] $x]
    set cubic [lindex [cubic_level $x $a1 $a3 0.01] 1]
    expr {[lnameas::db20 [lnameas::cabs $model]] - [lnameas::db20 [lnameas::cabs $cubic]]}
} -match near -result {0.0 1e-3}

# Noise of the source and the model
puts "testing the source noise and the noise figure of a model"

test source-variance "a 50 ohm source at 290 K sampled at 1 GHz" -body {
    lnameas::source_noise_variance 1e9
} -match near -result {4.003882e-10 1e-15}

test source-variance-rate "a rate of zero is refused" -body {
    lnameas::source_noise_variance 0
} -returnCodes error -match glob -result "*not positive*"

test gaussian-variance "drawn samples carry their variance" -body {
    set samples [lnameas::gaussian_samples 20000 2.0e-10 5]
    set power 0.0
    foreach sample $samples {
        set power [expr {$power + [lindex $sample 0] ** 2 + [lindex $sample 1] ** 2}]
    }
    expr {$power / 20000 / 2.0e-10}
} -match near -result {1.0 0.03}

test gaussian-seed "a seed repeats its draw and another seed does not" -body {
    list [expr {[lnameas::gaussian_samples 4 1.0 5] eq [lnameas::gaussian_samples 4 1.0 5]}] \
        [expr {[lnameas::gaussian_samples 4 1.0 5] eq [lnameas::gaussian_samples 4 1.0 6]}]
} -result {1 0}

test tone-fit "a tone and the noise beside it" -body {
    set tone [lnameas::tone_samples 8192 100 3.0e-3]
    set noise [lnameas::gaussian_samples 8192 1.0e-8 9]
    set fit [lnameas::tone_fit [lnameas::add_samples $tone $noise] 100]
    list [expr {abs([lnameas::cabs [dict get $fit amplitude]] / 3.0e-3 - 1.0) < 1e-3}] \
        [expr {abs([dict get $fit residual] / 1.0e-8 - 1.0) < 0.05}]
} -result {1 1}

test tone-fit-short "a handful of samples is refused" -body {
    lnameas::tone_fit [lnameas::tone_samples 8 1 1.0] 1
} -returnCodes error -match glob -result "*too few*"

# An amplifier in Tcl of gain G and noise factor F
proc synthetic_nf {factor} {
    set fs 160e6
    set count 16384
    set gain {5.0 -4.0}
    set source [lnameas::source_noise_variance $fs]
    set input [lnameas::add_samples [lnameas::tone_samples $count 256 [lnameas::incident_for -60]] \
        [lnameas::gaussian_samples $count $source 3]]
    set own [lnameas::gaussian_samples $count [expr {($factor - 1.0) * [lnameas::cabs $gain] ** 2 * $source}] 4]
    set output [lnameas::add_samples [lmap x $input {lnameas::cmul $gain $x}] $own]
    lnameas::model_nf_db $input $output 256
}

test nf-synthetic "an amplifier of noise factor 2 reads 3.01 dB" -body {
    synthetic_nf 2.0
} -match near -result {3.0103 0.1}

test nf-noiseless "an amplifier with no noise of its own reads 0 dB" -body {
    synthetic_nf 1.0
} -match near -result {0.0 1e-6}

test nf-lengths "input and output of unequal length are refused" -body {
    lnameas::model_nf_db [lnameas::tone_samples 32 1 1.0] [lnameas::tone_samples 31 1 1.0] 1
} -returnCodes error -match glob -result "*32 input samples against 31*"

# Hold the model against the transistors
puts "testing the model check"

test check-met "an offset of 0.01 dB and NF within 0.1 dB pass" -body {
    format %.3f [lnameas::check_model {tran_offset_db 0.01 nf_model_db 1.60 nf_transistor_db 1.50}]
} -result 0.100

test check-offset "an offset of 0.06 dB fails" -body {
    lnameas::check_model {tran_offset_db 0.06 nf_model_db 1.5 nf_transistor_db 1.5}
} -returnCodes error -match glob -result "*0.0600 dB off S21*"

test check-nf-high "a model NF 0.31 dB high fails" -body {
    lnameas::check_model {tran_offset_db 0.01 nf_model_db 1.81 nf_transistor_db 1.50}
} -returnCodes error -match glob -result "*more than 0.30 dB*"

test check-nf-low "a model NF 0.31 dB low fails" -body {
    lnameas::check_model {tran_offset_db 0.01 nf_model_db 1.19 nf_transistor_db 1.50}
} -returnCodes error -match glob -result "*more than 0.30 dB*"

test check-missing "a missing NF fails" -body {
    lnameas::check_model {tran_offset_db 0.01 nf_transistor_db 1.50}
} -returnCodes error -match glob -result "*needs nf_model_db*"

test tran-offset-met "a bypass transient 0.01 dB off S21 passes" -body {
    lnameas::check_tran_offset 0.01 bypass
} -result 0.01

test tran-offset-high "a bypass transient 0.06 dB off S21 fails" -body {
    lnameas::check_tran_offset 0.06 bypass
} -returnCodes error -match glob -result "*bypass transient stands 0.0600 dB off S21*"

test tran-offset-garbled "an offset that is no number fails" -body {
    lnameas::check_tran_offset nan bypass
} -returnCodes error -match glob -result "*bypass transient stands nan dB off S21*"

# Decks run two at a time
puts "testing the parallel ngspice runs"

proc divider_deck {folder name ratio} {
    lnameas::write_file [file join $folder $name.sp] [join [list "Divider $name" \
        "V1 a 0 1" "R1 a b [expr {1000.0 * (1.0 - $ratio)}]" "R2 b 0 [expr {1000.0 * $ratio}]" \
        ".control" "op" "wrdata $name.dat v(b)" ".endc" ".end" ""] \n]
}

proc divider_value {folder name} {
    lindex [split [string trim [lnameas::slurp [file join $folder $name.dat]]] \n] end 1
}

test spices-all "every deck runs once and writes its own result" -body {
    set folder [file join $scratch spices-all]
    file mkdir $folder
    foreach {name ratio} {first 0.1 second 0.2 third 0.3 fourth 0.4} {
        divider_deck $folder $name $ratio
    }
    lnameas::run_spices $folder {first second third fourth} 2
    lmap name {first second third fourth} {format %.3f [divider_value $folder $name]}
} -result {0.100 0.200 0.300 0.400}

test spices-error "a deck whose log holds an error fails, and no deck after it starts" -body {
    set folder [file join $scratch spices-error]
    file mkdir $folder
    divider_deck $folder good 0.5
    lnameas::write_file [file join $folder bad.sp] "Broken deck\nV1 a 0 1\nX1 a 0 nokit\n.control\nop\n.endc\n.end\n"
    divider_deck $folder later 0.5
    set status [catch {lnameas::run_spices $folder {bad good later} 1} message]
    list $status [string match "*on bad.sp*bad.log*" $message] [file exists [file join $folder later.dat]]
} -result {1 1 0}

test spices-missing "a deck that is not there fails" -body {
    set folder [file join $scratch spices-missing]
    file mkdir $folder
    divider_deck $folder good 0.5
    lnameas::run_spices $folder {good absent} 2
} -returnCodes error -match glob -result "*absent.sp*"

test spices-workers "a worker count that is no positive integer fails" -body {
    lnameas::run_spices $scratch {good} two
} -returnCodes error -match glob -result "*positive integer, not 'two'*"

# Command bench decks
puts "testing the run decks of the command benches"

set deck_case [file join $root tests cases model]
set env(SIGNOFF_HEADER) /run/header.spice
set env(SIGNOFF_NETLIST) /run/cells.spice

test deck-written "the core, the header and the level replace the deck's own" -body {
    set target [file join $scratch level.sp]
    lnameas::write_deck [file join $deck_case level.sp] [file join $deck_case wrapper.spice] $target \
        {{^\.param pin=.*$} {.param pin=-28}}
    set text [lnameas::slurp $target]
    list [string match "Level deck\n.include /run/header.spice\n.include /run/cells.spice\n*" $text] \
        [regexp -line {^\.param vdd} $text] [regexp -line {^\.subckt coil} $text] \
        [regexp -line {^\.include core} $text] [regexp -line {^\.param pin=-28$} $text]
} -result {1 0 1 0 1}

test deck-no-include "a deck that does not include the wrapper fails" -body {
    set template [file join $scratch bare.sp]
    lnameas::write_file $template "Bare deck\nR1 a 0 1k\n.end\n"
    lnameas::write_deck $template [file join $deck_case wrapper.spice] [file join $scratch out.sp] {}
} -returnCodes error -match glob -result "*does not include ../spice/lna.spice*"

test deck-no-core "a wrapper without the core include fails" -body {
    set wrapper [file join $scratch wrapper.spice]
    lnameas::write_file $wrapper ".subckt lna a b\n.ends\n"
    lnameas::write_deck [file join $deck_case level.sp] $wrapper [file join $scratch out.sp] {}
} -returnCodes error -match glob -result "*does not include lna_core.spice*"

test deck-no-match "a replacement that matches no line fails" -body {
    lnameas::write_deck [file join $deck_case level.sp] [file join $deck_case wrapper.spice] \
        [file join $scratch out.sp] {{^\.param level=.*$} {.param level=1}}
} -returnCodes error -match glob -result "*no single line matching*"

test spice-error-clean "a clean log has no error" -body {
    lnameas::spice_error "Circuit: lna\nNo. of Data Rows : 21\nbinary raw file \"x\"\n"
} -result ""

test spice-error-found "an aborted run is refused" -body {
    lnameas::spice_error "Circuit: lna\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nsimulation(s) aborted\n"
} -result "Timestep too small"

test spice-error-line "an error line is refused" -body {
    lnameas::spice_error "Circuit: lna\nError: unknown subckt: xlna lna\n"
} -result "Error"

unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)

# The SystemVerilog model in Icarus
puts "testing the SystemVerilog model in Icarus"

proc run_testbench {model} {
    global root scratch testbench_log
    set program [file join $scratch tb.vvp]
    file delete $program
    exec iverilog -g2012 -o $program $model [file join $root model lna_model_tb.sv] 2>@1
    if {[catch {exec vvp -n $program 2>@1} output]} {
        regexp {FATAL: [^\n]*} $output output
        return "failed: $output"
    }
    set testbench_log $output
    return [expr {[string match "*\nPASS\n*" "\n$output\n"] ? "PASS" : "no verdict"}]
}

test testbench-model "the model passes its testbench" -body {
    run_testbench [file join $root model lna_model.sv]
} -result PASS

test testbench-closed-report "the closed path is reported once and the unknown pin once" -body {
    list [regexp -all {lna_model: bias_off low with byp_on high closes the path} $testbench_log] \
        [regexp -all {lna_model: bias_off 0 with byp_on x, a pin is unknown} $testbench_log]
} -result {1 1}

foreach {bug} {k3_twice valid_unknown noise_rate settle_swapped closed_silent} {
    test testbench-$bug "the testbench fails on the planted bug $bug" -body {
        set copy [file join $scratch $bug]
        file delete -force $copy
        file mkdir [file join $copy model]
        file copy [file join $root model lna_model.sv] [file join $copy model]
        exec patch -s -p1 -d $copy < [file join $root tests cases model $bug.patch]
        run_testbench [file join $copy model lna_model.sv]
    } -match glob -result "failed: *checks failed"
}

# NF of the model against the transistors
# A density that still holds the source's 290 K share counts the source twice,
# once in the noisy input and once in the model, so the check must fail.
puts "testing the model NF with a noisy 290 K input"

proc model_nf {density gain} {
    global root scratch
    set fs 160e6
    set count 16384
    set program [file join $scratch drive.vvp]
    lnameas::compile_model $root $program [list FS $fs G_RE [lindex $gain 0] G_IM [lindex $gain 1] \
        K3_RE 3.0 K3_IM -4.0 DENSITY $density SEED 7]
    set input [lnameas::add_samples [lnameas::tone_samples $count 256 [lnameas::incident_for -60]] \
        [lnameas::gaussian_samples $count [lnameas::source_noise_variance $fs] 3]]
    lnameas::model_nf_db $input [lnameas::run_model $program $scratch nf $input] 256
}

set gain {-1.8 -6.8}
set source_share [expr {$lnameas::boltzmann * $lnameas::reference_kelvin * $lnameas::load_ohms * [lnameas::cabs $gain] ** 2}]
set own [expr {0.44 * $source_share}]
set transistor_nf [expr {10.0 * log10(1.44)}]

test model-nf "the model's NF agrees with the transistors'" -body {
    lnameas::check_model [list tran_offset_db 0.0 nf_model_db [model_nf $own $gain] nf_transistor_db $transistor_nf]
} -match near -result {0.0 0.1}

test model-nf-source-twice "a density that keeps the source's share fails the check" -body {
    lnameas::check_model [list tran_offset_db 0.0 \
        nf_model_db [model_nf [expr {$own + $source_share}] $gain] nf_transistor_db $transistor_nf]
} -returnCodes error -match glob -result "*more than 0.30 dB*"

# The compiled model in each mode
puts "testing the model drive in bypass and off"

set mode_parameters {FS 160e6 G_RE 6.0 G_IM -2.0 K3_RE 30.0 K3_IM -4.0 DENSITY 0.0
    GB_RE 0.49 GB_IM 0.24 K3B_RE 0.05 K3B_IM -0.02 DENSITY_B 0.0 GO_RE -5.0e-3 GO_IM 1.5e-3
    HG_SETTLE 130e-9 BP_SETTLE 2e-9 OFF_SETTLE 18e-9 SEED 1}

proc drive_gain {mode x} {
    global root scratch mode_parameters
    set program [file join $scratch modes.vvp]
    if {![file exists $program]} {
        lnameas::compile_model $root $program $mode_parameters
    }
    set input [lrepeat 64 [list $x 0.0]]
    lnameas::mean_gain $input [lnameas::run_model $program $scratch $mode $input $mode]
}

foreach {mode gain k3} {high_gain {6.0 -2.0} {30.0 -4.0} bypass {0.49 0.24} {0.05 -0.02} off {-5.0e-3 1.5e-3} {0.0 0.0}} {
    test drive-$mode "the drive starts settled in $mode" -body {
        set x [lnameas::incident_for 0]
        set want [lnameas::envelope_gain $gain $k3 $x]
        set got [drive_gain $mode $x]
        expr {[lnameas::cabs [lnameas::csub $got $want]] / [lnameas::cabs $want]}
    } -match near -result {0.0 1e-9}
}

test drive-bypass-cubic "the bypass cubic term is that of bypass, not of high gain" -body {
    set x [lnameas::incident_for 0]
    set got [drive_gain bypass $x]
    list [expr {[lnameas::cabs [lnameas::csub $got [lnameas::envelope_gain {0.49 0.24} {0.05 -0.02} $x]]] < 1e-9}] \
        [expr {[lnameas::cabs [lnameas::csub $got [lnameas::envelope_gain {0.49 0.24} {30.0 -4.0} $x]]] < 1e-3}]
} -result {1 0}

test drive-mode-garbled "the drive refuses a mode it does not know" -body {
    set program [file join $scratch modes.vvp]
    lnameas::write_file [file join $scratch one.in] "1.0e-3 0.0\n"
    catch {exec vvp -n $program +stimulus=[file join $scratch one.in] \
        +response=[file join $scratch one.out] +mode=nokit 2>@1} output
    string match "*+mode=nokit is none of high_gain, bypass and off*" $output
} -result 1

test model-garbled "the drive refuses a garbled stimulus" -body {
    set program [file join $scratch drive.vvp]
    lnameas::compile_model $root $program {FS 160e6 G_RE 1.0 G_IM 0.0 K3_RE 0.0 K3_IM 0.0 DENSITY 0.0 SEED 1}
    lnameas::write_file [file join $scratch garbled.in] "1.0e-3 0.0\nfifty 0.0\n"
    catch {exec vvp -n $program +stimulus=[file join $scratch garbled.in] \
        +response=[file join $scratch garbled.out] 2>@1} output
    string match "*line 2 is not two numbers*" $output
} -result 1

file delete -force $scratch
