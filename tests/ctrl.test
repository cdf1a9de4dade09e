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

# Run the typing script from the root, so that paths read as in the project
proc type_netlist {netlist output} {
    global root
    set previous [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] scripts/ctrl_spice.tcl $netlist $output 2>@1} message]
    cd $previous
    regsub {\nchild process exited abnormally$} $message "" message
    list $status [string trim $message]
}

# Typing onto the cells' subcircuits
puts "testing the typing script on small netlists"

test typing-known "a small netlist gives its known subcircuit" -body {
    set output [file join $scratch good.spice]
    lassign [type_netlist tests/cases/ctrl/good.v $output] status message
    list $status [expr {[slurp $output] eq [slurp [file join $cases good.spice]]}]
} -result {0 1}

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
        "*line 31: cell sg13g2_inv_3 of instance _5_ is not in *sg13g2_stdcell.spice"
    wrong-pin ".Y(_1_)" ".Z(_1_)"
        "*line 31: cell sg13g2_inv_1 has no pin Z (instance _5_)"
    garbled "(.A(bus[1]), .Y(_1_));" "(.A(bus[1]) .Y(_1_)) %% 0x1f"
        "*line 31: cannot parse '%% 0x1f'"
    open-input ".B(1'b1)" ".B()"
        "*line 30: input B of instance _4_ (sg13g2_and2_1) is unconnected"
    undriven ".Y(_0_)" ".Y()"
        "*line 23: net _0_ at input D of instance _3_ has no driver"
} {
    test typing-$name "the typing script refuses good.v with '$from' spoiled to '$to'" -body {
        set output [file join $scratch refused.spice]
        file delete $output
        lassign [type_netlist [spoiled_netlist $name $from $to] $output] status text
        list $status [string match $message $text] [file exists $output]
    } -result {1 1 0}
}

test typing-truncated "a netlist cut short is refused" -body {
    set netlist [file join $scratch truncated.v]
    set handle [open $netlist w]
    puts $handle [join [lrange [split [slurp [file join $cases good.v]] \n] 0 19] \n]
    close $handle
    type_netlist $netlist [file join $scratch truncated.spice]
} -match glob -result {1 {*line 21: expected a named connection, found the end of the file}}

test typing-missing "a missing netlist is refused" -body {
    type_netlist [file join $scratch none.v] [file join $scratch none.spice]
} -match glob -result {1 {*cannot read *none.v}}

# The sequencer in Icarus
puts "testing lna_ctrl in Icarus"

proc run_bench {rtl settle off_wait} {
    global cases scratch
    set program [file join $scratch bench.vvp]
    file delete $program
    exec iverilog -g2012 -P lna_ctrl_tb.SETTLE=$settle -P lna_ctrl_tb.OFF_WAIT=$off_wait \
        -o $program [file join $cases lna_ctrl_tb.sv] $rtl 2>@1
    set output [exec vvp -n $program 2>@1]
    foreach line [split $output \n] {
        if {[string match "checking *" $line]} {
            puts "  $line"
        }
    }
    return $output
}

foreach {settle off_wait} {5 2 64 3} {
    test bench-$settle-$off_wait "lna_ctrl passes its bench with SETTLE $settle and OFF_WAIT $off_wait" -body {
        set output [run_bench [file join $root rtl lna_ctrl.sv] $settle $off_wait]
        list [regexp -line {^PASS$} $output] [regexp -line {^FAIL} $output]
    } -result {1 0}
}

test bench-iso-late "the bench catches bias_off falling before byp_iso rises" -body {
    set copy [file join $scratch iso_late]
    file delete -force $copy
    file mkdir [file join $copy rtl]
    file copy [file join $root rtl lna_ctrl.sv] [file join $copy rtl]
    exec patch -s -p1 -d $copy < [file join $cases iso_late.patch]
    set output [run_bench [file join $copy rtl lna_ctrl.sv] 5 2]
    list [regexp -line {^PASS$} $output] \
        [regexp -line {^FAIL at cycle [0-9]+: path closed around the biased amplifier} $output] \
        [regexp -line {^[0-9]+ checks failed$} $output]
} -result {0 1 1}

file delete -force $scratch
