# Sequencer bench and reset test

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lnameas

set cells [file join [lnameas::environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set netlist [file join $root build ctrl lna_ctrl.v]

lnameas::post ctrl {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build ctrl bench]
    }
    file mkdir $folder

    # Take the overrides of the bench's parameters (HG_SETTLE=2.1e-7)
    set overrides {}
    foreach word $argv {
        if {![regexp {^([A-Z_]+)=(\S+)$} $word -> name value] || ![lnameas::is_number $value]} {
            lnameas::fail "argument '$word' is not NAME=NUMBER"
        }
        lappend overrides -Pctrl_tb.$name=$value
    }

    # Give the bench the sequencer's own waits
    set rtl [file join $root rtl lna_ctrl.sv]
    set waits {}
    foreach name {SETTLE OFF_WAIT} {
        lappend waits -Pctrl_tb.$name=[lnameas::rtl_parameter $rtl $name]
    }

    # Refuse a netlist older than the RTL
    if {![file isfile $netlist]} {
        lnameas::fail "$netlist does not exist; run make ctrl"
    }
    if {[file mtime $netlist] < [file mtime $rtl]} {
        lnameas::fail "$netlist is older than $rtl; run make ctrl"
    }

    # Run the bench and the reset test on the RTL and on the cells
    # The kit's cell models hold specify paths that Icarus does not
    # support, so they are compiled without specify blocks, with zero delay.
    set model [file join $root model lna_model.sv]
    set bench [file join $root benches ctrl_tb.sv]
    set reset [file join $root benches ctrl_reset_tb.sv]
    set cell_sources [list $netlist [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
    set failures 0
    set unknown 0
    set checks 0
    set views [dict create]
    foreach view {rtl netlist} {
        if {$view eq "rtl"} {
            set design [list $rtl]
            set flags {}
        } else {
            set design $cell_sources
            set flags [list -gno-specify -DNETLIST]
        }
        set text [lnameas::run_icarus $folder bench_$view [list $bench $model {*}$design] \
            [list {*}$flags {*}$waits {*}$overrides]]
        set count [lnameas::printed_count $text failures]
        set errors [lnameas::error_lines $text]
        puts "$view: [lnameas::printed_count $text checks] checks, $count failed, $errors errors from the simulator"
        incr failures [expr {$count + $errors}]
        incr checks [lnameas::printed_count $text checks]
        dict set views failures_$view [expr {$count + $errors}]

        set text [lnameas::run_icarus $folder reset_$view [list $reset {*}$design] $flags]
        set count [lnameas::printed_count $text unknown_outputs]
        puts "$view: $count outputs unknown in reset"
        incr unknown $count
        dict set views unknown_outputs_$view $count
    }

    lnameas::figures [dict merge [dict create failures $failures unknown_outputs $unknown checks $checks] $views]
}
