# Datasheet generation tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]

set cases [file join $root tests cases datasheet]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-datasheet-[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Write the compliance case as the run folders that signoff leaves
proc write_compliance {case runs} {
    set folder ""
    foreach line [split [read_text $case] \n] {
        if {[regexp {^\[(\S+)\]$} $line -> key]} {
            set folder [file join $runs compliance spec budget $key]
            file mkdir $folder
            write_text [file join $folder post.log] ""
        } elseif {$folder ne "" && $line ne ""} {
            set channel [open [file join $folder post.log] a]
            puts $channel $line
            close $channel
        }
    }
}

set runs_case [file join $scratch case]
write_compliance [file join $cases compliance.txt] $runs_case

# Copy the compliance case into a scratch run folder of its own
proc compliance_copy {name} {
    global runs_case scratch
    set runs [file join $scratch $name]
    file delete -force $runs
    file mkdir $runs
    file copy [file join $runs_case compliance] [file join $runs compliance]
    return $runs
}

proc post_log {runs corner} {
    file join $runs compliance spec budget ${corner}_vdd_1.08 post.log
}

# Worst over corners
puts "testing worst-case picking over corners in both orders"

foreach {name pairs} {
    forward {tt 15.84 slow_hot 15.65 slow_cold 16.93 fast_cold 17.80}
    reverse {fast_cold 17.80 slow_cold 16.93 slow_hot 15.65 tt 15.84}
    middle {slow_cold 16.93 slow_hot 15.65 fast_cold 17.80 tt 15.84}
} {
    test worst-lowest-$name "the lowest S21 and its corner, $name" -body {
        datasheet::worst lowest $pairs
    } -result {15.65 slow_hot}

    test worst-highest-$name "the highest S21 and its corner, $name" -body {
        datasheet::worst highest $pairs
    } -result {17.80 fast_cold}
}

test worst-magnitude-forward "the largest difference keeps its sign" -body {
    datasheet::worst magnitude {tt 0.013 slow_hot -0.021 slow_cold 0.015}
} -result {-0.021 slow_hot}

test worst-magnitude-reverse "the largest difference in the other order" -body {
    datasheet::worst magnitude {slow_cold 0.015 slow_hot -0.021 tt 0.013}
} -result {-0.021 slow_hot}

test worst-cell "a worst cell names its corner" -body {
    datasheet::worst_cell highest {tt 1.578 slow_hot 2.0857 fast_cold 1.2541} 2
} -result {2.09 (slow_hot)}

test worst-empty "picking from nothing fails" -body {
    datasheet::worst lowest {}
} -returnCodes error -match glob -result "*label and value pairs*"

test worst-unpaired "a value without its corner fails" -body {
    datasheet::worst highest {tt 1.5 slow_hot}
} -returnCodes error -match glob -result "*label and value pairs*"

test worst-sense "an unknown sense fails" -body {
    datasheet::worst median {tt 1.5 slow_hot 2.0}
} -returnCodes error -match glob -result "*unknown sense median*"

test number-negative-zero "a rounded negative zero loses its sign" -body {
    list [datasheet::number -0.0004 3] [datasheet::number -0.0006 3]
} -result {0.000 -0.001}

# Run output
puts "testing the reading of run output"

test figure-read "a figure is read from its post.log" -body {
    datasheet::configure [file join $scratch ci] $runs_case
    datasheet::figure compliance budget slow_cold_vdd_1.08 iref2_v
} -result 0.8777

test figure-garbled "a garbled figure fails" -body {
    set runs [compliance_copy garbled]
    set path [post_log $runs slow_hot]
    write_text $path [string map {"iref2_v = 0.8069" "iref2_v = 0.80x69"} [read_text $path]]
    datasheet::configure [file join $scratch ci] $runs
    datasheet::figure compliance budget slow_hot_vdd_1.08 iref2_v
} -returnCodes error -match glob -result "*iref2_v as '0.80x69', which is not a finite number"

test figure-truncated "a figure cut short is missing" -body {
    set runs [compliance_copy truncated]
    set path [post_log $runs tt]
    write_text $path [string map {"iref2_v = 0.8211" "iref2_v ="} [read_text $path]]
    datasheet::configure [file join $scratch ci] $runs
    datasheet::figure compliance budget tt_vdd_1.08 iref2_v
} -returnCodes error -match glob -result "*iref2_v as '', which is not a finite number"

test figure-twice "a figure printed twice fails" -body {
    set runs [compliance_copy twice]
    set path [post_log $runs tt]
    write_text $path "[read_text $path]iref1_v = 0.9000\n"
    datasheet::configure [file join $scratch ci] $runs
    datasheet::figure compliance budget tt_vdd_1.08 iref1_v
} -returnCodes error -match glob -result "*prints iref1_v 2 times"

test figure-no-log "a run folder without its log fails" -body {
    set runs [compliance_copy nolog]
    file delete [post_log $runs fast_cold]
    datasheet::configure [file join $scratch ci] $runs
    datasheet::figure compliance budget fast_cold_vdd_1.08 iref1_v
} -returnCodes error -match glob -result "*holds no post.log or command.log"

test figure-empty-log "an empty log fails" -body {
    set runs [compliance_copy emptylog]
    write_text [post_log $runs fast_cold] ""
    datasheet::configure [file join $scratch ci] $runs
    datasheet::figure compliance budget fast_cold_vdd_1.08 iref1_v
} -returnCodes error -match glob -result "*post.log is empty"

test figure-no-run "a run that was not made fails" -body {
    datasheet::configure [file join $scratch ci] [file join $scratch nothing]
    datasheet::figure supply sp tt_vdd_1.08 s21_db
} -returnCodes error -match glob -result "the supply run (signoff sim*) has no folder *"

test figure-no-corner "a corner missing from a run fails" -body {
    datasheet::configure [file join $scratch ci] $runs_case
    datasheet::figure compliance budget tt_vdd_1.2 iref1_v
} -returnCodes error -match glob -result "*has no folder *tt_vdd_1.2"

test figure-command-log "a command bench's log is read past its progress lines" -body {
    write_text [file join $scratch progress spec model tt command.log] \
        "read sp.dat, 1451 rows\ndriving the model with 2048 samples (gain)\ngain_error_db = 0.0949\n"
    datasheet::configure [file join $scratch progress] $runs_case
    datasheet::figure ci model tt gain_error_db
} -result 0.0949

# Block rewriting
puts "testing the block rewriter on the compliance case"

test rewrite-changed "a changed figure is reported with its row and column" -body {
    datasheet::configure [file join $scratch ci] $runs_case
    set rendered [datasheet::render compliance failures]
    set text [read_text [file join $cases sheet.rst]]
    set previous [datasheet::sheet_blocks $text]
    list $failures [datasheet::differences compliance [dict get $previous compliance] [dict get $rendered compliance]]
} -result {{} {{compliance, table 1, slow_cold, iref2 pin (V): '0.877' in the sheet, '0.878' from the runs}}}

test rewrite-settles "the rewritten sheet matches the runs and keeps its text" -body {
    datasheet::configure [file join $scratch ci] $runs_case
    set rendered [datasheet::render compliance failures]
    set text [datasheet::rewrite [read_text [file join $cases sheet.rst]] $rendered]
    set again [datasheet::sheet_blocks $text]
    list [datasheet::differences compliance [dict get $again compliance] [dict get $rendered compliance]] \
        [string match "Reference pins\n*" $text] [string match "*\nText after the block stays as it is.\n" $text] \
        [expr {$text eq [datasheet::rewrite $text $rendered]}]
} -result {{} 1 1 1}

test rewrite-no-marker "a block without its markers fails" -body {
    datasheet::configure [file join $scratch ci] $runs_case
    set rendered [datasheet::render compliance failures]
    datasheet::rewrite "Reference pins\n==============\n\nNo block here.\n" $rendered
} -returnCodes error -result "the sheet has no markers for block compliance"

test rewrite-no-end "a block without its end marker fails" -body {
    set text [read_text [file join $cases sheet.rst]]
    regsub -line {^\.\. end generated: compliance$} $text {} text
    datasheet::rewrite $text {}
} -returnCodes error -result "block compliance has no end marker"

test rewrite-garbled-marker "a garbled marker fails" -body {
    set text [read_text [file join $cases sheet.rst]]
    regsub -line {^\.\. end generated: compliance$} $text {.. end generated: Compliance} text
    datasheet::rewrite $text {}
} -returnCodes error -match glob -result "line * is a garbled marker: .. end generated: Compliance"

test rewrite-no-content "a block of the sheet that nothing renders fails" -body {
    datasheet::rewrite [read_text [file join $cases sheet.rst]] {}
} -returnCodes error -result "block compliance of the sheet has no content to write"

test rewrite-missing-figure "a figure missing from a run fails its block" -body {
    set runs [compliance_copy missing]
    set path [post_log $runs slow_hot]
    write_text $path [regsub -line {^iref2_v = .*$} [read_text $path] {}]
    datasheet::configure [file join $scratch ci] $runs
    set rendered [datasheet::render compliance failures]
    list [dict size $rendered] $failures
} -match glob -result {0 {{compliance: *slow_hot_vdd_1.08/post.log prints no iref2_v}}}

test compare-widths "a wider column alone is no difference" -body {
    set narrow [datasheet::table "Pins" {Corner {Pin (V)}} {{tt 0.786} {slow_cold 0.846}}]
    set wide [datasheet::table "Pins" {Corner {Pin (V)}} {{tt 0.786} {slow_cold 0.846} {{worst of the four corners} 0.846}}]
    list [expr {$narrow eq [lrange $wide 0 end]}] [datasheet::differences pins $narrow $wide]
} -result {0 {{pins, table 1, worst of the four corners, Pin (V): '0.846' from the runs is not in the sheet}}}

# Model figures
puts "testing the model block on made-up model output"

proc write_model_run {folder differences} {
    set corner_index 0
    foreach corner {tt slow_hot slow_cold fast_cold} difference $differences {
        set lines {"driving the model with 2048 samples (gain)"}
        foreach {name value} [list gain_error_db 0.09 tran_offset_db 0.002 model_gain_db 17.12 \
                transistor_gain_db 17.03 s21_db 17.14 s21_deg -104.89 k3_re 3.47 k3_im -4.05 \
                noise_density_db -173.43 nf_model_db 1.59 nf_transistor_db 1.58 nf_difference_db $difference] {
            lappend lines [format "%s = %.4f" $name $value]
        }
        write_text [file join $folder spec model $corner command.log] "[join $lines \n]\n"
        write_text [file join $folder spec model $corner gain_pin.dat] \
            "pin_dbm tran_gain_db\n-40 17.137621\n-28 17.133145\n-22 17.026148\n"
        set curve {{pin_dbm model_gain_db}}
        for {set pin -50} {$pin <= -10} {incr pin} {
            lappend curve "$pin [expr {17.14 - 0.0001 * ($pin + 50) ** 2}]"
        }
        write_text [file join $folder spec model $corner model_curve.dat] "[join $curve \n]\n"
        incr corner_index
    }
}

test model-block "the model block gives three tables and the largest NF difference with its sign" -body {
    set folder [file join $scratch model]
    write_model_run $folder {0.0125 -0.0210 0.0150 0.0100}
    datasheet::configure $folder $runs_case
    set lines [datasheet::block_model]
    set cells [dict create {*}[concat {*}[datasheet::items $lines]]]
    list [llength [lsearch -all -glob $lines ".. table:: *"]] [dict get $cells "table 3, worst, Difference (dB)"] \
        [dict get $cells "table 3, slow_hot, Difference (dB)"]
} -result {3 {-0.021 (slow_hot)} -0.021}

test model-plot-data "the model's curve and points are written for gnuplot" -body {
    set folder [file join $scratch model]
    write_model_run $folder {0.0125 -0.0210 0.0150 0.0100}
    datasheet::configure $folder $runs_case
    file mkdir [file join $scratch model_plots]
    datasheet::data_gain_pin [file join $scratch model_plots]
    set points [datasheet::read_columns [file join $scratch model_plots gain_pin_slow_cold.dat] {pin_dbm tran_gain_db}]
    set curve [datasheet::read_columns [file join $scratch model_plots model_curve_fast_cold.dat] {pin_dbm model_gain_db}]
    list [lmap row $points {lindex $row 0}] [llength $curve]
} -result {{-40.0 -28.0 -22.0} 41}

test model-plot-levels "transistor points at other levels fail" -body {
    set folder [file join $scratch model_levels]
    write_model_run $folder {0.0125 -0.0210 0.0150 0.0100}
    write_text [file join $folder spec model tt gain_pin.dat] "pin_dbm tran_gain_db\n-40 17.1\n-30 17.1\n-22 17.0\n"
    datasheet::configure $folder $runs_case
    datasheet::data_gain_pin [file join $scratch model_plots]
} -returnCodes error -match glob -result "*gain_pin.dat holds the levels -40.0, -30.0, -22.0 dBm, not -40, -28, -22"

test model-plot-garbled "a garbled model curve fails" -body {
    set folder [file join $scratch model_garbled]
    write_model_run $folder {0.0125 -0.0210 0.0150 0.0100}
    write_text [file join $folder spec model slow_hot model_curve.dat] "pin_dbm model_gain_db\n-50 17.1\n-49\n"
    datasheet::configure $folder $runs_case
    datasheet::data_gain_pin [file join $scratch model_plots]
} -returnCodes error -match glob -result "model_curve.dat line 3 has 1 fields, its header has 2"

# Noise figure data
puts "testing the noise figure data against a 3 dB source"

# A density of 4 k 290 K 50 ohm at the input doubles the source's own noise, so NF is 3.01 dB.
proc write_noise_run {folder {garble 0}} {
    set inoise [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    foreach corner {tt slow_hot slow_cold fast_cold} {
        set lines {" frequency       inoise_spectrum"}
        for {set point 0} {$point < 21} {incr point} {
            lappend lines [format " %.8e  %.8e" [expr {5.15e9 + $point * 0.01e9}] $inoise]
        }
        if {$garble && $corner eq "slow_cold"} {
            lset lines 5 " 5.19000000e+09  nan"
        }
        write_text [file join $folder spec noise $corner noise.dat] "[join $lines \n]\n"
    }
}

test noise-data "NF of a source-noise input reads 3.01 dB at every corner" -body {
    set folder [file join $scratch noise]
    write_noise_run $folder
    datasheet::configure $folder $runs_case
    file mkdir [file join $scratch noise_plots]
    datasheet::data_noise_figure [file join $scratch noise_plots]
    set rows [datasheet::read_columns [file join $scratch noise_plots noise_figure.dat] {GHz tt slow_hot slow_cold fast_cold}]
    list [llength $rows] [lmap value [lindex $rows 10] {format %.3f $value}]
} -result {21 {5.250 3.010 3.010 3.010 3.010}}

test noise-data-garbled "a garbled noise run fails" -body {
    set folder [file join $scratch noise_garbled]
    write_noise_run $folder 1
    datasheet::configure $folder $runs_case
    datasheet::data_noise_figure [file join $scratch noise_plots]
} -returnCodes error -match glob -result "noise.dat line 6 holds 'nan', which is not a finite number"

test noise-data-missing "a noise run without its data fails" -body {
    set folder [file join $scratch noise_missing]
    write_noise_run $folder
    file delete [file join $folder spec noise fast_cold noise.dat]
    datasheet::configure $folder $runs_case
    datasheet::data_noise_figure [file join $scratch noise_plots]
} -returnCodes error -match glob -result "*fast_cold/noise.dat does not exist"

file delete -force $scratch
cleanupTests
