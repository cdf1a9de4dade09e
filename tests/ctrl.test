# Sequencer tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ctrl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lna-ctrl-[pid]]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Run the netlist script from the root, so that paths read as in the project
# A stale output is planted first, so that a refusal must also remove it.
proc spice_netlist {netlist top output} {
    global root
    set handle [open $output w]
    puts $handle "* stale"
    close $handle
    set previous [pwd]
    cd $root
    set status [catch {exec yosys -q -p "tcl scripts/ctrl_spice_netlist.tcl $netlist $top $output" 2>@1} message]
    cd $previous
    regsub {\nchild process exited abnormally$} $message "" message
    list $status [string trim $message] [file exists $output]
}

# Subcircuit line, sorted instances without their names, and jumpers
proc spice_summary {path} {
    set subckt {}
    set instances {}
    set jumpers {}
    foreach line [split [slurp $path] \n] {
        switch -regexp -- $line {
            {^\.SUBCKT } {lappend subckt $line}
            {^X[0-9]+ } {lappend instances [lrange $line 1 end]}
            {^V[0-9]+ } {lappend jumpers [lrange $line 1 end]}
        }
    }
    list $subckt [lsort $instances] [lsort $jumpers]
}

# Typing onto the cells' subcircuits
puts "testing the SPICE netlist script on small netlists"

test spice-known "a small netlist gives its known subcircuit, with every cell on vcc and vss" -body {
    set output [file join $scratch good.spice]
    lassign [spice_netlist tests/cases/ctrl/good.v pair $output] status message exists
    list $status [string match "*wrote *good.spice, 5 cells" $message] [spice_summary $output]
} -result {0 1 {{{.SUBCKT pair clk rst_n sel_0 sel_1 q q_bar vcc vss}} {{_0_ sel_0 sel_1 vcc vss sg13g2_nand2b_1} {_1_ bus_1 vcc vss sg13g2_inv_1} {_6_ vcc vss sg13g2_tiehi} {bus_1 hold_state _6_ vcc vss sg13g2_and2_1} {hold_state nc__3__Q_N clk _0_ rst_n vcc vss sg13g2_dfrbp_1}} {{_1_ q_bar DC 0} {bus_1 q DC 0}}}}

# Spoil one line of the good netlist, which must hold that line exactly once
proc spoiled_netlist {name from to} {
    global cases scratch
    set text [slurp [file join $cases good.v]]
    set first [string first $from $text]
    if {$first < 0 || $first != [string last $from $text]} {
        error "good.v does not hold '$from' exactly once"
    }
    set path [file join $scratch $name.v]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

foreach {name from to message} {
    unknown-cell "sg13g2_inv_1 _5_" "sg13g2_inv_3 _5_"
        "*Module `\\\\sg13g2_inv_3' referenced in module `\\\\pair' in cell `\\\\_5_' is not part of the design*"
    wrong-pin ".Y(_1_)" ".Z(_1_)"
        "*Module `sg13g2_inv_1' referenced in module `pair' in cell `_5_' does not have a port named 'Z'*"
    empty-input ".B(_6_)" ".B()"
        "*pin B of instance _4_ (sg13g2_and2_1) is open or tied to a constant*"
    missing-input ", .B(_6_)" ""
        "*pin B of instance _4_ (sg13g2_and2_1) is open or tied to a constant*"
    constant-input ".B(_6_)" ".B(1'b1)"
        "*pin B of instance _4_ (sg13g2_and2_1) is open or tied to a constant*"
    undriven ".Y(_0_)" ".Y()"
        "*Wire pair.\\\\_0_ is used but has no driver*"
    two-drivers ".Y(_1_)" ".Y(_0_)"
        "*multiple conflicting drivers for pair.\\\\_0_*"
    supply-wired ".L_HI(_6_)" ".L_HI(_6_), .VSS(rst_n)"
        "*supply pins are wired to * in the netlist*"
    folded-name "wire _6_;" "wire _6_;\n  wire Q;\n  assign Q = _6_;"
        "*nets * fall on one SPICE node*"
    supply-name "wire _6_;" "wire _6_;\n  wire VCC;\n  assign VCC = _6_;"
        "*net VCC would fall on a supply*"
    logic "assign q_bar = _1_;" "assign q_bar = ~_1_;"
        "*instances in pair that are not the kit's cells: 1*"
    garbled ".Y(_1_));" ".Y(_1_)) %% 0x1f"
        "*syntax error*"
} {
    test spice-$name "the netlist script refuses good.v with '$from' spoiled to '$to'" -body {
        lassign [spice_netlist [spoiled_netlist $name $from $to] pair [file join $scratch refused.spice]] \
            status text exists
        list $status [string match $message $text] $exists
    } -result {1 1 0}
}

test spice-wrong-top "a top module that the netlist does not hold is refused" -body {
    spice_netlist tests/cases/ctrl/good.v lna_ctrl [file join $scratch top.spice]
} -match glob -result {1 {*Module `lna_ctrl' not found*} 0}

test spice-truncated "a netlist cut short is refused" -body {
    set netlist [file join $scratch truncated.v]
    set handle [open $netlist w]
    puts $handle [join [lrange [split [slurp [file join $cases good.v]] \n] 0 24] \n]
    close $handle
    spice_netlist $netlist pair [file join $scratch truncated.spice]
} -match glob -result {1 {*syntax error*} 0}

test spice-empty "an empty netlist is refused" -body {
    set netlist [file join $scratch empty.v]
    close [open $netlist w]
    spice_netlist $netlist pair [file join $scratch empty.spice]
} -match glob -result {1 {*Module `pair' not found*} 0}

test spice-missing "a missing netlist is refused" -body {
    spice_netlist [file join $scratch none.v] pair [file join $scratch none.spice]
} -match glob -result {1 {*cannot read *none.v*} 0}

test spice-no-kit "a kit without the cells' SPICE is refused" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
    set result [spice_netlist tests/cases/ctrl/good.v pair [file join $scratch nokit.spice]]
    set ::env(PDK_ROOT) $saved
    set result
} -match glob -result {1 {*cannot read *nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice*} 0}

test spice-no-yosys "the script fails when Yosys is not found" -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch nothing]
    set result [spice_netlist tests/cases/ctrl/good.v pair [file join $scratch none.spice]]
    set ::env(PATH) $saved
    set result
} -match glob -result {1 {couldn't execute "yosys"*} 1}

# Reductions of the bench's output
puts "testing the sequencer bench's reductions"

lappend auto_path [file join $root meas]
package require lnameas

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test parameter-known "a parameter's default is read from the RTL" -body {
    set path [write_text [file join $scratch waits.sv] \
        "module m #(\n    parameter int SETTLE   = 16,\n    parameter int OFF_WAIT = 3\n) ();\nendmodule\n"]
    list [lnameas::rtl_parameter $path SETTLE] [lnameas::rtl_parameter $path OFF_WAIT]
} -result {16 3}

foreach {name text message} {
    missing "module m #(parameter int OFF_WAIT = 3) ();\n" "*does not give parameter SETTLE exactly once"
    twice "parameter int SETTLE = 16,\nparameter int SETTLE = 8\n" "*does not give parameter SETTLE exactly once"
    expression "parameter int SETTLE = 2*8,\n" "parameter SETTLE in * is '2\\*8', not a whole number"
} {
    test parameter-$name "an RTL whose SETTLE is $name is refused" -body {
        lnameas::rtl_parameter [write_text [file join $scratch $name.sv] $text] SETTLE
    } -returnCodes error -match glob -result $message
}

test printed-known "counts are read from the lines that print them" -body {
    set text "checking reset\nchecks = 1185\nfailures = 14\nunknown_outputs = 0\n"
    list [lnameas::printed_count $text checks] [lnameas::printed_count $text failures] \
        [lnameas::printed_count $text unknown_outputs]
} -result {1185 14 0}

foreach {name text message} {
    missing "checks = 1185\n" "the output prints no failures"
    twice "failures = 0\nfailures = 2\n" "the output prints failures 2 times"
    garbled "failures = none\n" "cannot read 'failures = none'"
    fraction "failures = 1.5\n" "failures is '1.5', not a count"
    negative "failures = -1\n" "failures is '-1.0', not a count"
} {
    test printed-$name "a $name count is refused" -body {
        lnameas::printed_count $text failures
    } -returnCodes error -result $message
}

test errors-counted "errors and fatals of the simulator are counted, warnings are not" -body {
    lnameas::error_lines "ERROR: bench.sv:12: one\nWARNING: two\nFATAL: bench.sv:30: three\n  ERROR: indented\n"
} -result 2

# The bench around the model at other waits
puts "testing the sequencer bench at other waits"

proc run_bench {settle off_wait} {
    global root scratch
    set program [file join $scratch bench.vvp]
    file delete $program
    exec iverilog -g2012 -P ctrl_tb.SETTLE=$settle -P ctrl_tb.OFF_WAIT=$off_wait -o $program \
        [file join $root benches ctrl_tb.sv] [file join $root model lna_model.sv] \
        [file join $root rtl lna_ctrl.sv] 2>@1
    set output [exec vvp -n $program 2>@1]
    list [lnameas::printed_count $output checks] [lnameas::printed_count $output failures]
}

foreach {settle off_wait} {5 2 64 3 4 1} {
    test bench-$settle-$off_wait "lna_ctrl passes its bench with SETTLE $settle and OFF_WAIT $off_wait" -body {
        lassign [run_bench $settle $off_wait] checks failures
        list [expr {$checks > 500}] $failures
    } -result {1 0}
}

# The bench script on the project and on patched copies
puts "testing the sequencer bench script"

proc run_script {project name args} {
    global scratch
    set folder [file join $scratch run_$name]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $project benches ctrl.tcl] {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    set figures [dict create]
    foreach {line figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $figure $value
    }
    list $status $figures $output
}

# Copy what the bench and make ctrl read, patch it and synthesise it
proc patched_copy {name patch} {
    global root scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file mkdir $copy
    foreach item {Makefile rtl model benches meas scripts} {
        file copy [file join $root $item] $copy
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy < $patch
    }
    exec make -s -C $copy ctrl >/dev/null 2>@1
    return $copy
}

proc figures_of {result names} {
    lassign $result status figures
    set values [list $status]
    foreach name $names {
        if {![dict exists $figures $name]} {
            return "no $name"
        }
        lappend values [expr {round([dict get $figures $name])}]
    }
    return $values
}

test script-good "the project's sequencer passes on the RTL and on the cells" -body {
    figures_of [run_script $root good] {failures unknown_outputs failures_rtl failures_netlist}
} -result {0 0 0 0 0}

test script-slow-model "a model slower than SETTLE covers fails on both views" -body {
    lassign [figures_of [run_script $root slow HG_SETTLE=2.1e-7] {failures_rtl failures_netlist}] status rtl netlist
    list $status [expr {$rtl > 0}] [expr {$netlist > 0}]
} -result {0 1 1}

test script-covered-model "a model just within SETTLE passes" -body {
    figures_of [run_script $root covered HG_SETTLE=1.9e-7] {failures}
} -result {0 0}

test script-bad-override "an override that is not a number is refused" -body {
    lassign [run_script $root override HG_SETTLE=fast] status figures output
    list $status [string match "*argument 'HG_SETTLE=fast' is not NAME=NUMBER*" $output] [dict size $figures]
} -result {1 1 0}

test script-iso-late "the bench catches the bias turning on before byp_iso rises" -body {
    set copy [patched_copy iso_late [file join $root tests faults iso_late.patch]]
    set result [run_script $copy iso_late]
    lassign [figures_of $result {failures_rtl failures_netlist unknown_outputs}] status rtl netlist unknown
    set log [lnameas::slurp [file join $scratch run_iso_late bench_netlist.log]]
    list $status [expr {$rtl > 0}] [expr {$netlist > 0}] $unknown \
        [regexp -line {^FAIL at cycle \d+: path closed around the biased amplifier} $log]
} -result {0 1 1 0 1}

test script-ready-no-reset "a ready flop without reset is unknown in reset and fails the bench" -body {
    set copy [patched_copy ready_no_reset [file join $cases ready_no_reset.patch]]
    lassign [figures_of [run_script $copy ready_no_reset] \
        {unknown_outputs_rtl unknown_outputs_netlist failures_rtl failures_netlist}] status \
        unknown_rtl unknown_netlist failures_rtl failures_netlist
    list $status $unknown_rtl $unknown_netlist [expr {$failures_rtl > 0}] [expr {$failures_netlist > 0}]
} -result {0 1 1 1 1}

test script-stale-netlist "a netlist older than the RTL is refused" -body {
    set copy [patched_copy stale ""]
    file mtime [file join $copy rtl lna_ctrl.sv] [expr {[file mtime [file join $copy build ctrl lna_ctrl.v]] + 10}]
    lassign [run_script $copy stale] status figures output
    list $status [string match "*lna_ctrl.v is older than*run make ctrl*" $output] [dict size $figures]
} -result {1 1 0}

test script-no-netlist "a missing netlist is refused" -body {
    set copy [file join $scratch stale]
    file delete [file join $copy build ctrl lna_ctrl.v]
    lassign [run_script $copy none] status figures output
    list $status [string match "*lna_ctrl.v does not exist; run make ctrl*" $output] [dict size $figures]
} -result {1 1 0}

test script-no-icarus "the bench stops when Icarus is not found" -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch nothing]
    set result [run_script $root no_icarus]
    set ::env(PATH) $saved
    lassign $result status figures output
    list $status [string match "*iverilog failed on bench_rtl*" $output] [dict size $figures]
} -result {1 1 0}

file delete -force $scratch
