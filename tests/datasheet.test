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
                noise_density_db -173.43 nf_model_db 1.59 nf_transistor_db 1.58 nf_difference_db $difference \
                bypass_model_gain_db -5.42 bypass_transistor_gain_db -5.42 bypass_error_db [expr {0.001 * ($corner_index + 1)}] \
                gb_db -5.38 gb_deg 22.76 k3b_re 0.047 k3b_im -0.021 bypass_density_db -189.1 go_db -40.8 \
                hg_settle_pin_ns 136.6 bp_settle_pin_ns 0.04 off_settle_pin_ns 19.6] {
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

test model-block "the model block gives five tables, the largest NF difference with its sign and the largest bypass error" -body {
    set folder [file join $scratch model]
    write_model_run $folder {0.0125 -0.0210 0.0150 0.0100}
    datasheet::configure $folder $runs_case
    set lines [datasheet::block_model]
    set cells [dict create {*}[concat {*}[datasheet::items $lines]]]
    list [llength [lsearch -all -glob $lines ".. table:: *"]] [dict get $cells "table 3, worst, Difference (dB)"] \
        [dict get $cells "table 3, slow_hot, Difference (dB)"] [dict get $cells "table 4, worst, Error (dB)"]
} -result {5 {-0.021 (slow_hot)} -0.021 {0.0040 (fast_cold)}}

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

# Gain step
puts "testing the gain-step blocks and the mode transient on made-up runs"

proc write_modes_run {folder margins} {
    foreach corner {tt slow_hot slow_cold fast_cold} margin $margins {
        set lines {}
        foreach {name value} [list hg_settle_ns 134.1 bp_settle_ns 52.3 off_settle_ns 17.8 \
                ready_margin_ns $margin closed_biased_ns 0 off_core_ua 0.005 bypass_power_mw 0.662] {
            lappend lines [format "%s = %.4f" $name $value]
        }
        write_text [file join $folder spec modes $corner post.log] "[join $lines \n]\n"
    }
}

# Step mode from 00 to 01 at 400 ns, and bias_off falls with it
proc write_modes_transient {folder stop} {
    set lines {{time vcc mode_0 mode_1 bias_off byp_on byp_iso ready ie1 ie2}}
    set steps [expr {round($stop / 0.25e-9)}]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * 0.25e-9}]
        set on [expr {$time >= 400e-9}]
        lappend lines [format "%.6e 1.2 %g 0 %g 0 1.2 0 %g %g" $time [expr {1.2 * $on}] [expr {1.2 * !$on}] \
            [expr {2.5e-3 * $on}] [expr {3.0e-3 * $on}]]
    }
    write_text [file join $folder spec modes tt modes.dat] "[join $lines \n]\n"
}

test modes-timing-worst "the least ready margin is picked with its corner" -body {
    set folder [file join $scratch modes]
    write_modes_run $folder {10.4 8.9 9.4 11.5}
    datasheet::configure $folder $runs_case
    set cells [dict create {*}[concat {*}[datasheet::items [datasheet::block_modes_timing]]]]
    list [dict get $cells "table 1, worst, Ready margin (ns)"] [dict get $cells "table 2, Supply power in bypass, references included (mW), Value"]
} -result {{8.9 (slow_hot)} 0.662}

test modes-timing-reversed "the same margins in the other order" -body {
    set folder [file join $scratch modes_reversed]
    write_modes_run $folder {11.5 9.4 8.9 10.4}
    datasheet::configure $folder $runs_case
    set cells [dict create {*}[concat {*}[datasheet::items [datasheet::block_modes_timing]]]]
    dict get $cells "table 1, worst, Ready margin (ns)"
} -result {8.9 (slow_cold)}

test modes-plot-data "the mode transient is thinned to half nanoseconds with its code" -body {
    set folder [file join $scratch modes_plot]
    write_modes_transient $folder 1.25e-6
    datasheet::configure $folder $runs_case
    file mkdir [file join $scratch modes_plots]
    datasheet::data_modes [file join $scratch modes_plots]
    set rows [datasheet::read_columns [file join $scratch modes_plots modes.dat] {ns mode bias_off byp_on byp_iso ready ie1_mA ie2_mA}]
    list [llength $rows] [lmap value [lindex $rows 799] {format %.2f $value}] [lmap value [lindex $rows 800] {format %.2f $value}]
} -result {2501 {399.50 0.00 1.00 0.00 1.00 0.00 0.00 0.00} {400.00 1.00 0.00 0.00 1.00 0.00 2.50 3.00}}

test modes-plot-short "a mode transient cut short fails" -body {
    set folder [file join $scratch modes_short]
    write_modes_transient $folder 0.6e-6
    datasheet::configure $folder $runs_case
    datasheet::data_modes [file join $scratch modes_plots]
} -returnCodes error -match glob -result "*modes.dat holds 2401 rows up to 6e-7 s, not a whole mode sequence"

proc write_logic_run {folder} {
    write_text [file join $folder spec ctrl tt command.log] \
        "running the testbench on the RTL\nchecks = 2370.0000\nfailures_rtl = 0.0000\nfailures_netlist = 1.0000\nunknown_outputs_rtl = 0.0000\nunknown_outputs_netlist = 2.0000\n"
    write_text [file join $folder spec flow tt command.log] \
        "running the flow\nsetup_slack_slow_ns = 8.9223\nsetup_slack_fast_ns = 9.4899\nhold_slack_slow_ns = 0.3466\nhold_slack_fast_ns = 0.0850\nroute_violations = 0.0000\ncells = 59.0000\ncell_area_um2 = 1085.0110\ncore_area_um2 = 9434.8800\n"
}

puts "testing the logic block"
test logic-block "the logic block keeps the views and the flow's corners apart" -body {
    set folder [file join $scratch logic]
    write_logic_run $folder
    datasheet::configure $folder $runs_case
    set cells [dict create {*}[concat {*}[datasheet::items [datasheet::block_logic]]]]
    lmap key {
        "table 1, Failed checks, netlist, Value" "table 1, Unknown outputs in reset, netlist, Value"
        "table 2, Hold slack (ns), Slow, 1.08 V, 125 \u00b0C" "table 2, Hold slack (ns), Fast, 1.32 V, -40 \u00b0C"
        "table 3, Cells, Value"
    } {dict get $cells $key}
} -result {1 2 0.347 0.085 59}

test logic-missing "a flow run without its slack fails the logic block" -body {
    set folder [file join $scratch logic_short]
    write_logic_run $folder
    write_text [file join $folder spec flow tt command.log] "running the flow\nsetup_slack_slow_ns = 8.9223\n"
    datasheet::configure $folder $runs_case
    datasheet::block_logic
} -returnCodes error -match glob -result "*setup_slack_fast_ns*"

file delete -force $scratch
cleanupTests
