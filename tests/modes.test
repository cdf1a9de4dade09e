# Mode sequence tests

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

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-modes-[pid]]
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

# Small pieces of the measurement
puts "testing crossings, settling and overlap on short lists"

test crossings-rise "a rising crossing is interpolated within its step" -body {
    lmap crossing [lnameas::crossings {0.0 1.0 2.0 3.0 4.0} {-1.0 -0.5 1.5 0.5 -0.5} rise] {
        lmap value $crossing {format %.4g $value}
    }
} -result {{1.25 2 0.25}}

test crossings-fall "a falling crossing is interpolated within its step" -body {
    lmap crossing [lnameas::crossings {0.0 1.0 2.0 3.0 4.0} {-1.0 -0.5 1.5 0.5 -0.5} fall] {
        format %.4g [lindex $crossing 0]
    }
} -result 3.5

test last-excess-return "the last positive excess reads where it returns through zero" -body {
    format %.4f [lnameas::last_excess {0.0 1.0 2.0 3.0 4.0 5.0} {{1.0 -1.0 2.0 1.0 -3.0 -1.0}} 0.0 5.0]
} -result 3.2500

test last-excess-latest "the latest of several excesses counts, in either order" -body {
    set early {1.0 -1.0 -1.0 -1.0 -1.0 -1.0}
    set late {-1.0 -1.0 1.0 -1.0 -1.0 -1.0}
    list [lnameas::last_excess {0.0 1.0 2.0 3.0 4.0 5.0} [list $early $late] 0.0 5.0] \
        [lnameas::last_excess {0.0 1.0 2.0 3.0 4.0 5.0} [list $late $early] 0.0 5.0]
} -result {2.5 2.5}

test last-excess-none "an excess never positive reads the start" -body {
    lnameas::last_excess {0.0 1.0 2.0 3.0} {{-1.0 -1.0 -1.0 -1.0}} 0.5 2.5
} -result 0.5

test last-excess-end "an excess still positive at the end reads the end" -body {
    lnameas::last_excess {0.0 1.0 2.0 3.0} {{-1.0 -1.0 1.0 1.0}} 0.5 2.5
} -result 2.5

test last-excess-window "an excess before the start does not count" -body {
    lnameas::last_excess {0.0 1.0 2.0 3.0} {{5.0 -1.0 -1.0 -1.0}} 1.5 3.0
} -result 1.5

# The gate opens at 1.5, the first current falls through at 2.25 and the second at 3.4.
test overlap-either "the overlap counts while either current is on" -body {
    set times {0.0 1.0 2.0 3.0 4.0 5.0}
    set gate {-1.0 -1.0 1.0 1.0 1.0 1.0}
    set first {1.0 1.0 1.0 -3.0 -3.0 -3.0}
    set second {1.0 1.0 1.0 1.0 -1.5 -1.5}
    list [format %.6f [lnameas::overlap_time $times $gate $first $second]] \
        [format %.6f [lnameas::overlap_time $times $gate $second $first]]
} -result {1.900000 1.900000}

test overlap-gate "nothing counts while the gate is shut" -body {
    lnameas::overlap_time {0.0 1.0 2.0} {-1.0 -1.0 -1.0} {1.0 1.0 1.0} {1.0 1.0 1.0}
} -result 0.0

test overlap-split "two overlaps add up" -body {
    set times {0.0 1.0 2.0 3.0 4.0}
    format %.6f [lnameas::overlap_time $times {1.0 1.0 1.0 1.0 1.0} {1.0 -1.0 -1.0 1.0 1.0} {-1.0 -1.0 -1.0 -1.0 -1.0}]
} -result 2.000000

# A synthetic mode sequence
puts "building synthetic mode sequences"

# The clock runs at 80 MHz with rising edges on whole periods. Every level is
# piecewise linear with its corners on rows of the data, except the high-gain
# currents, which rise as I (1 - exp(-(t - on) / tau)) once the bias turns on.
# A segment is given by its request edge and code, and by its own timing: on,
# tau1 and tau2 and the currents i1 and i2 for high gain; off, and the linear
# falls fall1 and fall2 for bypass and off; byp, where byp_on starts its 1 ns
# rise, for bypass; leak, the core current at the end, for off; and ready,
# where ready rises (it falls 0.3 ns after every request). Optional keys are
# open, where byp_on starts to fall outside bypass (0.5 ns), and supply, the
# bypass supply current above the references (0.25 mA). extra lists mode
# changes that are no request, as edge and code.
set period 12.5e-9
set ramp 0.1e-9
set vcc 1.2
set vsup 1.25

proc modes_base {} {
    dict create stop 1600e-9 step 0.25e-9 seed 31 reset 20e-9 boot 40e-9 \
        extra {1 1 2 0 124 3} \
        segments {
            {edge 4 code 1 on 25e-9 tau1 30e-9 tau2 20e-9 i1 2.80e-3 i2 2.10e-3 ready 250e-9}
            {edge 44 code 2 off 5e-9 fall1 20e-9 fall2 30e-9 byp 30e-9 ready 50e-9}
            {edge 60 code 1 on 25e-9 tau1 30e-9 tau2 20e-9 i1 2.80e-3 i2 2.10e-3 ready 250e-9}
            {edge 64 code 3 off 5e-9 fall1 20e-9 fall2 30e-9 ready 40e-9 leak -0.5e-6}
            {edge 72 code 1 on 25e-9 tau1 30e-9 tau2 20e-9 i1 2.76e-3 i2 2.12e-3 ready 250e-9}
            {edge 112 code 0 off 5e-9 fall1 20e-9 fall2 30e-9 ready 45e-9 leak 0.3e-6}
        }
}

# The base sequence with one key of one segment changed
proc modes_with {case index key value} {
    set segments [dict get $case segments]
    set segment [lindex $segments $index]
    dict set segment $key $value
    dict set case segments [lreplace $segments $index $index $segment]
}

proc modes_level {initial changes time} {
    set level $initial
    foreach change $changes {
        lassign $change start width final
        if {$time >= $start + $width} {
            set level $final
            continue
        }
        if {$time > $start} {
            return [expr {$level + ($final - $level) * ($time - $start) / $width}]
        }
        break
    }
    return $level
}

proc modes_clock {time} {
    global period ramp vcc
    if {$time < $period - $ramp / 2} {
        return 0.0
    }
    set phase [expr {fmod($time, $period)}]
    set half [expr {$period / 2}]
    if {$phase < $ramp / 2} {
        return [expr {$vcc * (0.5 + $phase / $ramp)}]
    }
    if {$phase < $half - $ramp / 2} {
        return $vcc
    }
    if {$phase < $half + $ramp / 2} {
        return [expr {$vcc * (0.5 - ($phase - $half) / $ramp)}]
    }
    if {$phase < $period - $ramp / 2} {
        return 0.0
    }
    expr {$vcc * (0.5 + ($phase - $period) / $ramp)}
}

proc modes_current {segment stage time} {
    set begin [dict get $segment start]
    set initial [dict get $segment s$stage]
    if {[dict get $segment target] eq "high_gain"} {
        set on [expr {$begin + [dict get $segment on]}]
        if {$time <= $on} {
            return $initial
        }
        set final [dict get $segment i$stage]
        return [expr {$final + ($initial - $final) * exp(-($time - $on) / [dict get $segment tau$stage])}]
    }
    set off [expr {$begin + [dict get $segment off]}]
    set fall [dict get $segment fall$stage]
    if {$time <= $off} {
        return $initial
    }
    if {$time >= $off + $fall} {
        return 0.0
    }
    expr {$initial * (1.0 - ($time - $off) / $fall)}
}

# Build the table of a sequence, as read_table gives it
proc modes_table {case} {
    global period ramp vcc vsup
    set stop [dict get $case stop]
    set segments [dict get $case segments]
    set corners [list $stop]

    # Lay out the segments
    set plan {}
    set byp_on {}
    set byp_iso {}
    set bias_off {}
    set ready [list [list [expr {[dict get $case boot] - $ramp / 2}] $ramp $vcc]]
    set schedule [dict get $case extra]
    set previous {}
    foreach segment $segments next [lrange $segments 1 end] {
        set start [expr {round([dict get $segment edge] * $period * 1e13) / 1e13}]
        set end [expr {[llength $next] ? round([dict get $next edge] * $period * 1e13) / 1e13 : $stop}]
        set target [lindex {off high_gain bypass off} [dict get $segment code]]
        dict set segment start $start
        dict set segment end $end
        dict set segment target $target
        foreach stage {1 2} {
            dict set segment s$stage [expr {[llength $previous] ? [modes_current $previous $stage $start] : 0.0}]
        }
        lappend schedule [dict get $segment edge] [dict get $segment code]
        lappend corners $start

        # Place the control levels
        if {$target eq "bypass"} {
            set rise [expr {$start + [dict get $segment byp]}]
            lappend byp_on [list $rise 1e-9 $vcc]
            lappend byp_iso [list [expr {$rise - $period}] 1e-9 0.0]
        } else {
            lappend byp_on [list [expr {$start + ([dict exists $segment open] ? [dict get $segment open] : 0.5e-9)}] 1e-9 0.0]
            lappend byp_iso [list [expr {$start + $period}] 1e-9 $vcc]
        }
        if {$target eq "high_gain"} {
            lappend bias_off [list [expr {$start + [dict get $segment on] - 1e-9}] 0.5e-9 0.0]
            lappend corners [expr {$start + [dict get $segment on]}]
        } else {
            lappend bias_off [list [expr {$start + 0.5e-9}] 0.5e-9 $vcc]
            set off [expr {$start + [dict get $segment off]}]
            lappend corners $off [expr {$off + [dict get $segment fall1]}] [expr {$off + [dict get $segment fall2]}]
        }
        lappend ready [list [expr {$start + 0.3e-9}] $ramp 0.0]
        set rise [expr {$start + [dict get $segment ready]}]
        if {$rise < $end} {
            lappend ready [list [expr {$rise - $ramp / 2}] $ramp $vcc]
        }
        lappend plan $segment
        set previous $segment
    }

    # Place the mode lines half a period before the edge that takes them
    set mode_0 {}
    set mode_1 {}
    foreach {edge code} [lsort -stride 2 -integer -index 0 $schedule] {
        set change [expr {$edge * $period - $period / 2 - $ramp / 2}]
        lappend mode_0 [list $change $ramp [expr {($code & 1) * $vcc}]]
        lappend mode_1 [list $change $ramp [expr {(($code >> 1) & 1) * $vcc}]]
    }
    set reset [list [list [expr {[dict get $case reset] - $ramp / 2}] $ramp $vcc]]

    # Lay the rows on every corner
    for {set edge 1} {$edge * $period <= $stop} {incr edge} {
        foreach offset [list 0.0 [expr {$period / 2}]] {
            set center [expr {$edge * $period + $offset}]
            lappend corners [expr {$center - $ramp / 2}] [expr {$center + $ramp / 2}]
        }
    }
    foreach changes [list $byp_on $byp_iso $bias_off $ready $mode_0 $mode_1 $reset] {
        foreach change $changes {
            lassign $change start width
            lappend corners $start [expr {$start + $width}]
        }
    }
    expr {srand([dict get $case seed])}
    set times {}
    set step [dict get $case step]
    for {set time 0.0} {$time < $stop} {set time [expr {$time + $step * (0.6 + 0.4 * rand())}]} {
        lappend times $time
    }
    set times [lsort -real -unique [lmap time [concat $times $corners] {
        expr {$time >= 0.0 && $time <= $stop ? round($time * 1e13) / 1e13 : [continue]}
    }]]

    # Sample every column
    set names {clk rst_n mode_0 mode_1 bias_off byp_on byp_iso ready vcc vsup isup ie1 ie2 icore}
    foreach name $names {
        set column($name) {}
    }
    foreach time $times {
        set segment {}
        foreach candidate $plan {
            if {[dict get $candidate start] >= $time} {
                break
            }
            set segment $candidate
        }
        if {[llength $segment]} {
            set ie1 [modes_current $segment 1 $time]
            set ie2 [modes_current $segment 2 $time]
            set target [dict get $segment target]
        } else {
            set ie1 0.0
            set ie2 0.0
            set target reset
        }
        set extra 0.1e-3
        set core 0.1e-3
        if {$target eq "bypass"} {
            set start [dict get $segment start]
            set end [dict get $segment end]
            set base [expr {[dict exists $segment supply] ? [dict get $segment supply] : 0.25e-3}]
            set extra [expr {$base + 0.2e-3 * ($end - $time) / ($end - $start)}]
        } elseif {$target eq "off"} {
            set core [dict get $segment leak]
        }
        lappend column(clk) [modes_clock $time]
        lappend column(rst_n) [modes_level 0.0 $reset $time]
        lappend column(mode_0) [modes_level 0.0 $mode_0 $time]
        lappend column(mode_1) [modes_level 0.0 $mode_1 $time]
        lappend column(bias_off) [modes_level $vcc $bias_off $time]
        lappend column(byp_on) [modes_level 0.0 $byp_on $time]
        lappend column(byp_iso) [modes_level $vcc $byp_iso $time]
        lappend column(ready) [modes_level 0.0 $ready $time]
        lappend column(vcc) $vcc
        lappend column(vsup) $vsup
        lappend column(isup) [expr {0.5e-3 + $ie1 + $ie2 + $extra}]
        lappend column(ie1) $ie1
        lappend column(ie2) $ie2
        lappend column(icore) [expr {$ie1 + $ie2 + $core}]
    }
    set columns [dict create]
    set kinds [dict create]
    foreach name $names {
        dict set columns $name $column($name)
        dict set kinds $name real
    }
    dict create file modes.dat rows [llength $times] scale_name time scale $times \
        names $names kinds $kinds columns $columns
}

# The operating point in reset, with the amplifier's own current in off
proc write_off {folder {levels {0.0 1.2 0.0 1.2 1.2 0.03e-6}}} {
    set channel [open [file join $folder modes_off.dat] w]
    puts $channel " sup  rst_n  bias_off  byp_on  byp_iso  vcc  icore"
    puts $channel " [join [lmap value [list 1.2 {*}$levels] {format %.8e $value}] {  }]"
    close $channel
}

proc write_modes {folder table} {
    file mkdir $folder
    write_off $folder
    set names [dict get $table names]
    set channel [open [file join $folder modes.dat] w]
    puts $channel " time  [join $names {  }]"
    set columns [lmap name $names {dict get $table columns $name}]
    set index 0
    foreach time [dict get $table scale] {
        set row [list $time]
        foreach values $columns {
            lappend row [lindex $values $index]
        }
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
        incr index
    }
    close $channel
    return $folder
}

# Expected figures of the base sequence, in ns, mA, mW and uA
set ln50 [expr {log(50.0)}]
# The high-gain currents are judged on their mean over one clock period, which
# for I (1 - exp(-t / tau)) stays 2 % off I until tau ln(50 (tau / T) (exp(T / tau) - 1)).
proc smoothed_settle {tau} {
    global period
    set ratio [expr {$tau / ($period * 1e9)}]
    expr {$tau * log(50.0 * $ratio * (exp(1.0 / $ratio) - 1.0))}
}
set hg_settle [expr {25.0 + [smoothed_settle 30.0]}]
# A current that falls linearly from start to zero over fall ns, after off ns,
# has a clock-period mean that passes 1 % of reference at
# off + fall + T - sqrt(0.02 fall T reference / start).
proc fall_settle {off fall reference start} {
    global period
    set clock [expr {$period * 1e9}]
    expr {$off + $fall + $clock - sqrt(0.02 * $fall * $clock * $reference / $start)}
}
set bp_settle [fall_settle 5.0 30.0 2.12 2.10]
set closed [expr {$bp_settle - 30.5}]
set off_settle [fall_settle 5.0 30.0 2.12 2.12]
set interrupted_ie1 [expr {2.80 * (1.0 - exp(-25.0 / 30.0))}]
set interrupted_ie2 [expr {2.10 * (1.0 - exp(-25.0 / 20.0))}]
set eleven_settle [expr {max([fall_settle 5.0 20.0 2.80 $interrupted_ie1], [fall_settle 5.0 30.0 2.12 $interrupted_ie2])}]
# The bypass supply ramps down over its segment, and its window is the whole
# clock periods in the last quarter before the mode inputs move, half a period
# ahead of the next edge.
proc bypass_power_mw {periods base} {
    global period vsup
    set length [expr {$periods * $period}]
    set lead [expr {$period / 2}]
    set window [expr {max(1, int(floor(0.25 * ($length - $lead) / $period))) * $period}]
    set ramp [expr {($lead + $window / 2) / $length}]
    expr {$vsup * (0.5 + $base + 0.2 * $ramp)}
}
set base_expected [dict create \
    hg_settle_ns [list $hg_settle 0.01] \
    bp_settle_ns [list $bp_settle 0.005] \
    off_settle_ns [list $off_settle 0.005] \
    ready_margin_ns [list [expr {40.0 - $eleven_settle}] 0.001] \
    closed_biased_ns [list $closed 0.005] \
    bypass_power_mw [list [bypass_power_mw 16 0.25] 1e-6] \
    off_core_tran_ua {0.3 1e-6} \
    hg_ie1_ma {2.80 1e-5} \
    hg_ie2_ma {2.12 1e-5} \
    requests {6 0} \
    interrupted {1 0}]

proc misses {figures expected} {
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

proc modes_figures_of {case} {
    lnameas::modes_figures [modes_table $case]
}

set base_table [modes_table [modes_base]]

# Requests
puts "testing request detection"

test requests-sequence "requests of the base sequence, 11 as off and no request for 00 to 11" -body {
    lmap request [lnameas::mode_requests $base_table] {
        lassign $request time target
        list [format %.4f [expr {$time * 1e9}]] $target
    }
} -result {{50.0000 high_gain} {550.0000 bypass} {750.0000 high_gain} {800.0000 off} {900.0000 high_gain} {1400.0000 off}}

test requests-segments "the high-gain request cut short by 11 is the interrupted one" -body {
    lmap segment [lnameas::mode_segments $base_table] {
        set ready [dict get $segment ready]
        if {$ready ne ""} {
            set ready [format %.2f [expr {($ready - [dict get $segment start]) * 1e9}]]
        }
        list [dict get $segment target] $ready
    }
} -result {{high_gain 250.00} {bypass 50.00} {high_gain {}} {off 40.00} {high_gain 250.00} {off 45.00}}

test requests-eleven-after-high-gain "11 after high gain is a request to off, 00 after 11 is none" -body {
    set case [modes_base]
    dict set case extra {1 1 2 0 124 3 128 0}
    lmap request [lnameas::mode_requests [modes_table $case]] {lindex $request 1}
} -result {high_gain bypass high_gain off high_gain off}

test requests-before-reset "mode codes taken before rst_n rises are no requests" -body {
    set case [modes_base]
    dict set case extra {1 1 3 0 124 3}
    dict set case reset 30e-9
    format %.1f [expr {[lindex [lnameas::mode_requests [modes_table $case]] 0 0] * 1e9}]
} -result 50.0

test requests-reset-high "a run that starts out of reset is refused" -body {
    set case [modes_base]
    dict set case reset -1e-9
    lnameas::mode_requests [modes_table $case]
} -returnCodes error -match glob -result "*does not start in reset*"

# Figures on the base sequence
puts "testing the mode figures on known sequences"

test modes-base "every figure of the base sequence" -body {
    misses [lnameas::modes_figures $base_table] $base_expected
} -result {}

test modes-names "the figures come in order" -body {
    dict keys [lnameas::modes_figures $base_table]
} -result {hg_settle_ns bp_settle_ns off_settle_ns ready_margin_ns closed_biased_ns bypass_power_mw off_core_tran_ua hg_ie1_ma hg_ie2_ma requests interrupted}

# Delaying the bias of the second complete high-gain request by 50 ns moves its 2 % point 50 ns later.
test modes-late-edge "a bias edge 50 ns later reads 50 ns later" -body {
    set late [modes_figures_of [modes_with [modes_base] 4 on 75e-9]]
    format %.4f [expr {[dict get $late hg_settle_ns] - $hg_settle}]
} -match near -result {50.0 0.01}

test modes-late-edge-first "the late edge counts on the first high-gain request too" -body {
    dict get [modes_figures_of [modes_with [modes_base] 0 on 75e-9]] hg_settle_ns
} -match near -result [list [expr {$hg_settle + 50.0}] 0.01]

# Add a pulse to one column of a table, over rows from start to start + width
proc with_pulse {table name start width height} {
    set values [lmap time [dict get $table scale] value [dict get $table columns $name] {
        expr {$time >= $start && $time < $start + $width ? $value + $height : $value}
    }]
    dict set table columns $name $values
}

test modes-spike-ignored "a 1 ns kick of 10 % long after the edge leaves the settle time" -body {
    set table [with_pulse $base_table ie2 1300e-9 1e-9 0.21e-3]
    dict get [lnameas::modes_figures $table] hg_settle_ns
} -match near -result [list $hg_settle 0.01]

test modes-step-counted "a 5 % drop held for a clock period long after the edge is unsettled" -body {
    set table [with_pulse $base_table ie2 1300e-9 12.5e-9 -0.106e-3]
    expr {[dict get [lnameas::modes_figures $table] hg_settle_ns] > 400.0}
} -result 1

test modes-kick-after-move "a kick after the mode inputs move for the next request is not read" -body {
    set table [with_pulse $base_table ie2 1395e-9 12.5e-9 -0.5e-3]
    dict get [lnameas::modes_figures $table] hg_settle_ns
} -match near -result [list $hg_settle 0.01]

test modes-ripple-whole-periods "a supply ripple of one clock period drops out of the off current" -body {
    set ripple [lmap time [dict get $base_table scale] {
        expr {100e-6 * sin(2.0 * acos(-1.0) * $time / 12.5e-9)}
    }]
    set table $base_table
    dict set table columns icore [lmap value [dict get $table columns icore] extra $ripple {expr {$value + $extra}}]
    dict get [lnameas::modes_figures $table] off_core_tran_ua
} -match near -result {0.3 0.02}

test modes-stage2-slower "the slower stage sets the settle time" -body {
    dict get [modes_figures_of [modes_with [modes_base] 4 tau2 35e-9]] hg_settle_ns
} -match near -result [list [expr {25.0 + [smoothed_settle 35.0]}] 0.01]

test modes-ready-early "ready before the currents settle gives a negative margin" -body {
    dict get [modes_figures_of [modes_with [modes_base] 1 ready 30e-9]] ready_margin_ns
} -match near -result [list [expr {30.0 - $bp_settle}] 0.001]

test modes-bypass-safe "byp_on after the currents fall closes nothing and sets the bypass settle" -body {
    set figures [modes_figures_of [modes_with [modes_base] 1 byp 50e-9]]
    list [dict get $figures closed_biased_ns] [format %.4f [dict get $figures bp_settle_ns]]
} -result {0.0 50.9000}

test modes-bypass-early "byp_on 10 ns earlier closes 10 ns more" -body {
    dict get [modes_figures_of [modes_with [modes_base] 1 byp 20e-9]] closed_biased_ns
} -match near -result [list [expr {$closed + 10.0}] 0.005]

# A path that opens late after bypass sets the off settle time through byp_on alone.
# Only the first high-gain request completes here, so 1 % of I2 is 21 uA and the
# overlap in bypass is 44.76 - 30.5 ns. The margin is that of the off request by
# code 11, 45 - 44.26 ns.
test modes-off-after-bypass "off straight after bypass waits for byp_on to fall under 10 %" -body {
    set case [modes_base]
    dict set case segments {
        {edge 4 code 1 on 25e-9 tau1 30e-9 tau2 20e-9 i1 2.80e-3 i2 2.10e-3 ready 250e-9}
        {edge 44 code 2 off 5e-9 fall1 20e-9 fall2 30e-9 byp 30e-9 ready 50e-9}
        {edge 60 code 0 off 5e-9 fall1 20e-9 fall2 30e-9 open 50e-9 ready 60e-9 leak 0.2e-6}
        {edge 68 code 1 on 25e-9 tau1 30e-9 tau2 20e-9 i1 2.80e-3 i2 2.10e-3 ready 250e-9}
        {edge 72 code 3 off 5e-9 fall1 20e-9 fall2 30e-9 ready 45e-9 leak 0.3e-6}
    }
    dict set case extra {}
    set figures [modes_figures_of $case]
    lmap name {off_settle_ns ready_margin_ns closed_biased_ns requests interrupted} {format %.2f [dict get $figures $name]}
} -result [list 50.90 [format %.2f [expr {45.0 - [fall_settle 5.0 30.0 2.10 [expr {2.10 * (1.0 - exp(-25.0 / 20.0))}]]}]] \
    [format %.2f [expr {[fall_settle 5.0 30.0 2.10 2.10] - 30.5}]] 5.00 1.00]

# Two bypass requests, the first drawing 0.1 mA more, of which the last counts
test modes-last-bypass "the bypass power comes from the last complete bypass request" -body {
    set case [modes_with [modes_base] 1 supply 0.35e-3]
    dict set case segments [lreplace [dict get $case segments] 3 3 \
        {edge 64 code 2 off 5e-9 fall1 20e-9 fall2 30e-9 byp 40e-9 ready 50e-9}]
    set figures [modes_figures_of $case]
    list [format %.5f [dict get $figures bypass_power_mw]] [dict get $figures requests]
} -result [list [format %.5f [bypass_power_mw 8 0.25]] 6]

# The largest end current of each stage, taken over segments in either order
test modes-currents-swapped "the high-gain currents with the two requests exchanged" -body {
    set case [modes_base]
    set case [modes_with $case 0 i1 2.76e-3]
    set case [modes_with $case 0 i2 2.12e-3]
    set case [modes_with $case 4 i1 2.80e-3]
    set case [modes_with $case 4 i2 2.10e-3]
    set figures [modes_figures_of $case]
    list [format %.4f [dict get $figures hg_ie1_ma]] [format %.4f [dict get $figures hg_ie2_ma]]
} -result {2.8000 2.1200}

test modes-leak-last "the core current in off comes from the last off segment" -body {
    set case [modes_with [modes_base] 3 leak 0.3e-6]
    dict get [modes_figures_of [modes_with $case 5 leak -0.5e-6]] off_core_tran_ua
} -match near -result {0.5 1e-6}

test modes-leak-last-swapped "the core current in off with the leaks exchanged" -body {
    set case [modes_with [modes_base] 3 leak -0.5e-6]
    dict get [modes_figures_of [modes_with $case 5 leak 0.3e-6]] off_core_tran_ua
} -match near -result {0.3 1e-6}

# Sequences that lack a part
test refuse-modes-no-bypass "a sequence whose bypass request never gets ready" -body {
    modes_figures_of [modes_with [modes_base] 1 ready 300e-9]
} -returnCodes error -match glob -result "*no bypass request reaches ready*"

test refuse-modes-no-wait "a sequence with no request during a wait" -body {
    modes_figures_of [modes_with [modes_base] 2 ready 40e-9]
} -returnCodes error -match glob -result "*no request arrives during a wait*"

test refuse-modes-no-off "a sequence that never returns to off" -body {
    set case [modes_with [modes_base] 3 ready 150e-9]
    modes_figures_of [modes_with $case 5 ready 300e-9]
} -returnCodes error -match glob -result "*no off request reaches ready*"

# The post script
puts "testing the modes post script"

set modes_options {-until 1600e-9 -step 0.25e-9}
set modes_folder [write_modes [file join $scratch modes] $base_table]

proc run_modes {folder arguments} {
    set command [list env -u SIGNOFF_DIR [info nameofexecutable] [file join $::root benches post modes.tcl] $folder {*}$arguments]
    set status [catch {exec {*}$command 2>@1} output]
    list $status $output
}

proc figure_lines {text} {
    regexp -all -inline -line {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+]?[0-9.]+.*$} $text
}

test post-modes "the post script prints the figures of the base sequence" -body {
    lassign [run_modes $modes_folder $modes_options] status output
    set figures [dict create]
    foreach line [figure_lines $output] {
        if {[regexp {^([a-z][a-z0-9_]*) = (-?[0-9]+\.[0-9]{4})$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set expected [dict map {name bound} $base_expected {list [lindex $bound 0] [expr {max([lindex $bound 1], 1e-4)}]}]
    dict set expected off_core_ua {0.03 1e-4}
    list $status [misses $figures $expected]
} -result {0 {}}

# Spoil one copy of the good file: drop its last row, a row whose neighbours lie
# more than a step apart, or a column's name, garble a number, or swap two rows.
proc spoil_modes {damage} {
    global scratch modes_folder
    set target [file join $scratch spoiled-$damage]
    file delete -force $target
    file copy $modes_folder $target
    set path [file join $target modes.dat]
    set lines [split [string trimright [read_text $path] \n] \n]
    set row [expr {[llength $lines] / 2}]
    switch -- $damage {
        absent {
            file delete $path
            return $target
        }
        tail {
            set lines [lrange $lines 0 end-40]
        }
        middle {
            while {[lindex $lines $row+1 0] - [lindex $lines $row-1 0] <= 0.26e-9} {
                incr row
            }
            set lines [lreplace $lines $row $row]
        }
        word {
            lset lines $row [lreplace [lindex $lines $row] 12 12 0.5.1]
        }
        column {
            lset lines 0 [string map {" ie2 " " ie_2 "} [lindex $lines 0]]
        }
        order {
            set lines [lreplace $lines $row $row+1 [lindex $lines $row+1] [lindex $lines $row]]
        }
    }
    write_text $path "[join $lines \n]\n"
    return $target
}

foreach {damage pattern} {
    absent "*modes.dat does not exist*"
    tail "*ends at * ns, the run at 1600 ns*"
    middle "*skips from * to * ns, more than the largest step of 250 ps*"
    word "*'0.5.1', which is not a finite number*"
    column "*has no column ie2*"
    order "*time does not increase*"
} {
    test refuse-post-modes-$damage "modes refuses modes.dat: $damage" -body {
        lassign [run_modes [spoil_modes $damage] $modes_options] status output
        list $status [string match $pattern $output] [llength [figure_lines $output]]
    } -result {1 1 0}
}

# Settling from the pins, for the behavioural model
puts "testing the settle times from the control pins"

# The pins follow the sequencer's order on the clock edges at 6.25 ns + k 12.5
# ns, each edge 0.1 ns long: high gain at 43.75 ns, bypass requested at 343.75
# ns, off at 443.75 ns and high gain again at 468.75 ns. byp_on rises over
# byp_rise. Each stage's current turns on delay after the bias_off crossing as
# I (1 - exp(-t / tau)) and falls linearly over fall once the bias turns off.
proc pin_base {} {
    dict create stop 768.75e-9 byp_rise 2e-9 delay 5e-9 off 3e-9 \
        first {i1 2.5e-3 i2 3.0e-3 tau1 30e-9 tau2 20e-9} \
        second {i1 2.5e-3 i2 3.0e-3 tau1 20e-9 tau2 15e-9} \
        fall1 10e-9 fall2 15e-9
}

proc pin_edges {case} {
    set rise [dict get $case byp_rise]
    dict create \
        bias_off [list 1.2 {43.75e-9 0.1e-9 0.0} {343.75e-9 0.1e-9 1.2} {468.75e-9 0.1e-9 0.0}] \
        byp_iso [list 1.2 {381.25e-9 0.1e-9 0.0} {456.25e-9 0.1e-9 1.2}] \
        byp_on [list 0.0 [list 393.75e-9 $rise 1.2] {443.75e-9 0.1e-9 0.0}]
}

proc pin_current {case stage time} {
    set on1 [expr {43.8e-9 + [dict get $case delay]}]
    set off [expr {343.8e-9 + [dict get $case off]}]
    set on2 [expr {468.8e-9 + [dict get $case delay]}]
    set final [dict get $case first i$stage]
    set fall [dict get $case fall$stage]
    if {$time <= $on1} {
        return 0.0
    }
    if {$time <= $off} {
        return [expr {$final * (1.0 - exp(-($time - $on1) / [dict get $case first tau$stage]))}]
    }
    if {$time <= $on2} {
        return [expr {max(0.0, $final * (1.0 - ($time - $off) / $fall))}]
    }
    set final [dict get $case second i$stage]
    expr {$final * (1.0 - exp(-($time - $on2) / [dict get $case second tau$stage]))}
}

proc pin_table {case} {
    set stop [dict get $case stop]
    set edges [pin_edges $case]
    set times {}
    for {set index 0} {$index * 0.1e-9 <= $stop} {incr index} {
        lappend times [expr {$index * 0.1e-9}]
    }
    dict for {name changes} $edges {
        foreach change [lrange $changes 1 end] {
            lassign $change start width
            lappend times $start [expr {$start + $width}]
        }
    }
    set times [lsort -real -unique [lmap time $times {expr {round($time * 1e13) / 1e13}}]]
    set names {bias_off byp_on byp_iso vcc ie1 ie2}
    foreach name $names {
        set column($name) {}
    }
    foreach time $times {
        dict for {name changes} $edges {
            lappend column($name) [modes_level [lindex $changes 0] [lrange $changes 1 end] $time]
        }
        lappend column(vcc) 1.2
        lappend column(ie1) [pin_current $case 1 $time]
        lappend column(ie2) [pin_current $case 2 $time]
    }
    set columns [dict create]
    set kinds [dict create]
    foreach name $names {
        dict set columns $name $column($name)
        dict set kinds $name real
    }
    dict create file model_modes.dat rows [llength $times] scale_name time scale $times \
        names $names kinds $kinds columns $columns
}

proc pin_figures {case} {
    lnameas::pin_settle_figures [pin_table $case] $::period
}

# The bias_off crossing comes 0.05 ns into its edge, byp_on's half of vcc at
# half its rise and 90 % at 0.9 of it, and the linear fall that starts off after
# the crossing follows fall_settle with the current's own final as reference.
# The high-gain final is the mean of the two clock periods before the segment
# ends, span ns after the current turns on, so it stays a little under I, and
# the clock-period mean I (1 - A exp(-t / tau)) meets 98 % of it at
# tau ln(A / (1 - 0.98 final / I)).
proc pin_hg_settle {delay tau span} {
    global period
    set clock [expr {$period * 1e9}]
    set share [expr {1.0 - $tau / (2.0 * $clock) * exp(-($span - 2.0 * $clock) / $tau) * (1.0 - exp(-2.0 * $clock / $tau))}]
    set lead [expr {$tau / $clock * (exp($clock / $tau) - 1.0)}]
    expr {$delay + $tau * log($lead / (1.0 - 0.98 * $share))}
}
set pin_hg [pin_hg_settle 5.0 30.0 [expr {337.5 - 48.8}]]
set pin_bp [expr {0.4 * 2.0}]
set pin_off [expr {max([fall_settle 3.0 10.0 2.5 2.5], [fall_settle 3.0 15.0 3.0 3.0])}]

test pin-changes "the changes that the pins make, in order" -body {
    lmap change [lnameas::pin_changes [pin_table [pin_base]]] {
        list [format %.2f [expr {[lindex $change 0] * 1e9}]] [lindex $change 1]
    }
} -result {{43.80 high_gain} {343.80 off} {394.75 bypass} {443.80 off} {468.80 high_gain}}

test pin-settle-base "every settle time of the base sequence" -body {
    set figures [pin_figures [pin_base]]
    misses $figures [dict create hg_settle_pin_ns [list $pin_hg 0.01] \
        bp_settle_pin_ns [list $pin_bp 0.001] off_settle_pin_ns [list $pin_off 0.01] pin_changes {5 0}]
} -result {}

test pin-settle-high-gain-second "the slower high-gain change counts when it comes second" -body {
    set case [pin_base]
    dict set case first tau1 15e-9
    dict set case second tau1 30e-9
    dict get [pin_figures $case] hg_settle_pin_ns
} -match near -result [list [pin_hg_settle 5.0 30.0 [expr {768.75 - 473.8}]] 0.01]

test pin-settle-stages-swapped "the slower stage sets the settle time, whichever it is" -body {
    set case [pin_base]
    dict set case first tau1 20e-9
    dict set case first tau2 30e-9
    dict get [pin_figures $case] hg_settle_pin_ns
} -match near -result [list $pin_hg 0.01]

test pin-settle-later-bias "a bias that turns on 10 ns later reads 10 ns later" -body {
    set case [pin_base]
    dict set case delay 15e-9
    dict get [pin_figures $case] hg_settle_pin_ns
} -match near -result [list [pin_hg_settle 15.0 30.0 [expr {337.5 - 58.8}]] 0.01]

test pin-settle-bypass-slow "byp_on rising over 10 ns settles at 4 ns" -body {
    set case [pin_base]
    dict set case byp_rise 10e-9
    dict get [pin_figures $case] bp_settle_pin_ns
} -match near -result {4.0 0.001}

test pin-settle-off-stages-swapped "the slower fall sets the off settle time, whichever stage it is" -body {
    set case [pin_base]
    dict set case fall1 15e-9
    dict set case fall2 10e-9
    dict get [pin_figures $case] off_settle_pin_ns
} -match near -result [list $pin_off 0.01]

test pin-settle-off-later "a fall that starts 2 ns later reads 2 ns later" -body {
    set case [pin_base]
    dict set case off 5e-9
    dict get [pin_figures $case] off_settle_pin_ns
} -match near -result [list [expr {$pin_off + 2.0}] 0.01]

test refuse-pin-off-unsettled "a fall that outlasts the off segment is refused" -body {
    set case [pin_base]
    dict set case fall1 30e-9
    pin_figures $case
} -returnCodes error -match glob -result "*change into off at 343.8 ns has not settled*"

test refuse-pin-unsettled "a high-gain current that never settles is refused" -body {
    set case [pin_base]
    dict set case first tau1 400e-9
    pin_figures $case
} -returnCodes error -match glob -result "*ie1 still drifts*"

test refuse-pin-closed "bias_off low with byp_on high is refused" -body {
    set case [pin_base]
    set table [pin_table $case]
    set times [dict get $table scale]
    set values [lmap time $times value [dict get $table columns byp_on] {
        expr {$time > 200e-9 && $time < 210e-9 ? 1.2 : $value}
    }]
    dict set table columns byp_on $values
    lnameas::pin_settle_figures $table $period
} -returnCodes error -match glob -result "*bias_off is low and byp_on high at 200*"

test refuse-pin-no-bypass "a run that never reaches bypass is refused" -body {
    set table [pin_table [pin_base]]
    dict set table columns byp_on [lrepeat [dict get $table rows] 0.0]
    lnameas::pin_settle_figures $table $period
} -returnCodes error -match glob -result "*never change into bypass*"

test refuse-pin-short "a run of a few rows is refused" -body {
    set table [pin_table [pin_base]]
    dict set table scale [lrange [dict get $table scale] 0 9]
    lnameas::pin_settle_figures $table $period
} -returnCodes error -match glob -result "*too few for a mode sequence*"

test refuse-pin-column "a run without ie2 is refused" -body {
    set table [pin_table [pin_base]]
    dict unset table columns ie2
    dict set table names [lsearch -all -inline -not [dict get $table names] ie2]
    lnameas::pin_settle_figures $table $period
} -returnCodes error -match glob -result "*no column ie2*"

test refuse-pin-period "a clock period that is no number is refused" -body {
    lnameas::pin_settle_figures [pin_table [pin_base]] 12.5ns
} -returnCodes error -match glob -result "*clock period must be a positive number*"

test refuse-pin-garbled "a garbled model_modes.dat is refused" -body {
    set folder [file join $scratch pin-garbled]
    file mkdir $folder
    write_text [file join $folder model_modes.dat] " time  bias_off  byp_on  byp_iso  vcc  ie1  ie2\n 0.0  1.2  0.0  1.2  1.2  0.0  0.0\n 1e-10  1.2  0.0  1.2  1.2  0.0  0.0.1\n"
    lnameas::pin_settle_figures [lnameas::read_table [file join $folder model_modes.dat]] $period
} -returnCodes error -match glob -result "*0.0.1*"

# Off current from the operating point
puts "testing the off current from the operating point"

test off-current-known "the amplifier's own current in off, read from the operating point" -body {
    set folder [file join $scratch off-known]
    file mkdir $folder
    write_off $folder {0.0 1.3 0.0 1.3 1.3 -0.42e-6}
    dict get [lnameas::off_current_figures [lnameas::read_table [file join $folder modes_off.dat]]] off_core_ua
} -match near -result {0.42 1e-9}

foreach {case levels pattern} {
    reset-high {1.2 1.2 0.0 1.2 1.2 0.03e-6} "*rst_n at 1.2 V*not held in off*"
    biased {0.0 0.0 0.0 1.2 1.2 0.03e-6} "*bias_off at 0 V*not held in off*"
    closed {0.0 1.2 1.2 1.2 1.2 0.03e-6} "*byp_on at 1.2 V*not held in off*"
    open {0.0 1.2 0.0 0.05 1.2 0.03e-6} "*byp_iso at 0.05 V*not held in off*"
} {
    test refuse-off-current-$case "an operating point out of off is refused: $case" -body {
        set folder [file join $scratch off-$case]
        file mkdir $folder
        write_off $folder $levels
        lnameas::off_current_figures [lnameas::read_table [file join $folder modes_off.dat]]
    } -returnCodes error -match glob -result $pattern
}

test refuse-off-current-rows "an operating point of two rows is refused" -body {
    set folder [file join $scratch off-rows]
    file mkdir $folder
    write_off $folder
    set channel [open [file join $folder modes_off.dat] a]
    puts $channel " 1.3  0.0  1.2  0.0  1.2  1.2  0.03e-6"
    close $channel
    lnameas::off_current_figures [lnameas::read_table [file join $folder modes_off.dat]]
} -returnCodes error -match glob -result "*holds 2 rows*"

test refuse-post-modes-off-absent "modes refuses a run without its operating point" -body {
    set folder [file join $scratch off-absent]
    file delete -force $folder
    file copy $modes_folder $folder
    file delete [file join $folder modes_off.dat]
    lassign [run_modes $folder $modes_options] status output
    list $status [string match "*modes_off.dat does not exist*" $output]
} -result {1 1}

test refuse-post-modes-off-garbled "modes refuses a garbled operating point" -body {
    set folder [file join $scratch off-garbled]
    file delete -force $folder
    file copy $modes_folder $folder
    write_text [file join $folder modes_off.dat] " sup  rst_n  bias_off  byp_on  byp_iso  vcc  icore\n 1.2  0.0  1.2  0.0  1.2  1.2  3.0e-8x\n"
    lassign [run_modes $folder $modes_options] status output
    list $status [llength [regexp -all -inline -line {^off_core_ua} $output]]
} -result {1 0}

test refuse-post-modes-until "modes told a longer run" -body {
    lassign [run_modes $modes_folder {-until 1700e-9 -step 0.25e-9}] status output
    list $status [string match "*ends at 1600 ns, the run at 1700 ns*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
