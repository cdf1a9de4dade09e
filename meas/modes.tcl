# LNA gain-step figures

# Bypass small-signal figures

# Magnitudes in dB of one complex column on the rows of the band
proc lnameas::band_db {table name} {
    variable band
    lassign $band low high
    set rows [band_rows [scale $table frequency] $low $high]
    if {![llength $rows]} {
        fail [format "%s has no row from %.4g to %.4g GHz" [dict get $table file] [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    set values [complex_column $table $name]
    lmap row $rows {db20 [cabs [lindex $values $row]]}
}

proc lnameas::bypass_figures {bypass_table high_gain_table off_table noise_table} {
    variable center
    variable load_ohms
    set s21 [s21_db_at $bypass_table $center]
    set high_gain [s21_db_at $high_gain_table $center]
    dict create \
        s21_min_db [lowest [band_db $bypass_table S_2_1]] \
        s11_max_db [highest [band_db $bypass_table S_1_1]] \
        s21_db $s21 \
        hg_s21_db $high_gain \
        step_db [expr {$high_gain - $s21}] \
        off_s21_max_db [highest [band_db $off_table S_2_1]] \
        nf_db [dict get [noise_figures $noise_table $load_ohms] nf_db]
}

# Bypass large-signal figures

# Highest |v| over the mos_* columns of runs given as {label table from}, each
# in whole cycles from its own start, as {peak label column}
proc lnameas::mos_peak {runs} {
    variable center
    set worst {}
    foreach run $runs {
        lassign $run label table from
        set times [scale $table time]
        lassign [window $times $from [expr {1.0 / $center}]] start end
        foreach name [matching_columns $table mos_*] {
            set peak [window_peak $times [column $table $name] $start $end]
            if {![llength $worst] || $peak > [lindex $worst 0]} {
                set worst [list $peak $label $name]
            }
        }
    }
    return $worst
}

proc lnameas::bypass_large_figures {table ac_table high_gain_table from pin high_gain_from high_gain_pin} {
    variable center
    set large [large_figures $table $ac_table $from $pin]

    # Check the high-gain source
    set times [scale $high_gain_table time]
    lassign [window $times $high_gain_from [expr {1.0 / $center}]] start end
    check_source [dft $times [column $high_gain_table vemf] $center $start $end] $center $high_gain_pin

    # Take the MOS swings of each run
    set bypass [lindex [mos_peak [list [list bypass $table $from]]] 0]
    set high_gain [lindex [mos_peak [list [list "high gain" $high_gain_table $high_gain_from]]] 0]

    dict create \
        gain_db [dict get $large gain_db] \
        gain_drop_db [dict get $large gain_drop_db] \
        vce_peak_v [dict get $large vce_peak_v] \
        mos_peak_v [highest [list $bypass $high_gain]] \
        mos_peak_bypass_v $bypass \
        mos_peak_hg_v $high_gain
}

# Mode sequence figures

# A column less half of vcc, row by row, so that a logic level is high where it is positive
proc lnameas::logic_excess {table name} {
    lmap value [column $table $name] supply [column $table vcc] {expr {$value - 0.5 * $supply}}
}

# Crossings of an excess through zero, in direction rise or fall, each as
# {time index weight} with the crossing a fraction weight from row index-1 to row index
proc lnameas::crossings {times excess direction} {
    set found {}
    set index 0
    foreach time $times value $excess {
        if {$index > 0} {
            if {$direction eq "rise"} {
                set crossed [expr {$previous < 0 && $value >= 0}]
            } else {
                set crossed [expr {$previous >= 0 && $value < 0}]
            }
            if {$crossed} {
                set weight [expr {$previous / ($previous - $value)}]
                lappend found [list [expr {$previous_time + $weight * ($time - $previous_time)}] $index $weight]
            }
        }
        set previous $value
        set previous_time $time
        incr index
    }
    return $found
}

proc lnameas::at_crossing {values crossing} {
    lassign $crossing time index weight
    set before [lindex $values $index-1]
    expr {$before + $weight * ([lindex $values $index] - $before)}
}

# Requests as {time target}, from off after the reset. A rising clk edge after
# rst_n rises takes mode_1 mode_0 (00 and 11 off, 01 high gain, 10 bypass),
# and is a request where its target differs from that of the edge before.
proc lnameas::mode_requests {table} {
    set times [scale $table time]
    set reset [logic_excess $table rst_n]

    # Find the release of the reset
    if {[lindex $reset 0] > 0} {
        fail [format "rst_n is high at %.6g ns, so the run does not start in reset" [expr {[lindex $times 0] * 1e9}]]
    }
    set releases [crossings $times $reset rise]
    if {![llength $releases]} {
        fail "rst_n never rises"
    }
    set release [lindex $releases 0 0]
    set again [crossings $times $reset fall]
    if {[llength $again]} {
        fail [format "rst_n falls again at %.6g ns" [expr {[lindex $again 0 0] * 1e9}]]
    }

    # Find every move of the mode inputs
    set mode_0 [logic_excess $table mode_0]
    set mode_1 [logic_excess $table mode_1]
    set moves {}
    foreach excess [list $mode_0 $mode_1] {
        foreach direction {rise fall} {
            lappend moves {*}[lmap crossing [crossings $times $excess $direction] {lindex $crossing 0}]
        }
    }
    set moves [lsort -real $moves]

    # Sample the mode at each edge
    set target off
    set requests {}
    foreach edge [crossings $times [logic_excess $table clk] rise] {
        set time [lindex $edge 0]
        if {$time <= $release} {
            continue
        }
        set code [expr {2 * ([at_crossing $mode_1 $edge] > 0) + ([at_crossing $mode_0 $edge] > 0)}]
        set next [lindex {off high_gain bypass off} $code]
        if {$next ne $target} {
            set moved $time
            foreach move $moves {
                if {$move < $time} {
                    set moved $move
                }
            }
            lappend requests [list $time $next $moved]
            set target $next
        }
    }
    return $requests
}

# Segments from each request to the next or to the end of the data, each a
# dictionary of target, start, end, quiet and ready. The settled figures are
# taken up to quiet, the move of the mode inputs for the next request, because
# the logic's own switching then kicks the supply. ready is the first rise of
# ready inside the segment, or empty where the segment was interrupted.
proc lnameas::mode_segments {table} {
    set times [scale $table time]
    set rises [lmap crossing [crossings $times [logic_excess $table ready] rise] {lindex $crossing 0}]
    set requests [mode_requests $table]
    set segments {}
    foreach request $requests next [lrange $requests 1 end] {
        lassign $request start target
        set end [expr {[llength $next] ? [lindex $next 0] : [lindex $times end]}]
        set quiet [expr {[llength $next] ? [lindex $next 2] : $end}]
        set ready ""
        foreach rise $rises {
            if {$rise > $start && $rise <= $end} {
                set ready $rise
                break
            }
        }
        lappend segments [dict create target $target start $start end $end quiet $quiet ready $ready]
    }
    return $segments
}

# Last time from start to end at which any excess is positive, where the
# return through zero is interpolated within its step, or start if none is
proc lnameas::last_excess {times excesses start end} {
    set latest $start
    foreach excess $excesses {
        lassign [clip $times $excess $start $end] clipped_times clipped_values
        set last [expr {[llength $clipped_values] - 1}]
        set index $last
        while {$index >= 0 && !([lindex $clipped_values $index] > 0)} {
            incr index -1
        }
        if {$index < 0} {
            continue
        }
        if {$index == $last} {
            return $end
        }
        set before [lindex $clipped_values $index]
        set after [lindex $clipped_values $index+1]
        set time [lindex $clipped_times $index]
        set time [expr {$time + ([lindex $clipped_times $index+1] - $time) * $before / ($before - $after)}]
        set latest [expr {max($latest, $time)}]
    }
    return $latest
}

# Part of a step from t1 to t2 in which a value, linear from v1 to v2, is positive, as {from to}
proc lnameas::positive_part {t1 t2 v1 v2} {
    if {$v1 > 0 && $v2 > 0} {
        return [list $t1 $t2]
    }
    if {!($v1 > 0) && !($v2 > 0)} {
        return [list $t1 $t1]
    }
    set crossing [expr {$t1 + ($t2 - $t1) * $v1 / ($v1 - $v2)}]
    expr {$v1 > 0 ? [list $t1 $crossing] : [list $crossing $t2]}
}

proc lnameas::meet {first second} {
    list [expr {max([lindex $first 0], [lindex $second 0])}] [expr {min([lindex $first 1], [lindex $second 1])}]
}

proc lnameas::span {interval} {
    expr {max(0.0, [lindex $interval 1] - [lindex $interval 0])}
}

# Time in which gate is positive while first or second is, summed step by step
# on the data's own rows with every value linear within a step, so a crossing
# counts from the point at which it passes zero
proc lnameas::overlap_time {times gate first second} {
    set total 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index-1]
        set t2 [lindex $times $index]
        lassign [lmap values [list $gate $first $second] {
            positive_part $t1 $t2 [lindex $values $index-1] [lindex $values $index]
        }] open one other
        set both [meet $open $one]
        set total [expr {$total + [span $both] + [span [meet $open $other]] - [span [meet $both $other]]}]
    }
    return $total
}

# Clock period from the mean spacing of the rising clk edges
proc lnameas::clock_period {table} {
    set edges [lmap crossing [crossings [scale $table time] [logic_excess $table clk] rise] {lindex $crossing 0}]
    if {[llength $edges] < 2} {
        fail "clk rises [llength $edges] times, so it has no period"
    }
    expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}
}

# Mean over the last whole clock periods of a segment, about fraction of it
# Whole periods cancel the charge that each clock edge moves through the
# supply decoupling, which a window of any other length would keep.
proc lnameas::tail_mean {times values segment fraction period} {
    set end [dict get $segment quiet]
    set periods [expr {max(1, int(floor($fraction * ($end - [dict get $segment start]) / $period)))}]
    mean $times $values [expr {$end - $periods * $period}] $end
}

# Running mean over the clock period before each point
# The logic's own edges kick the supply, and the emitter coils carry the
# displacement current of the junctions for about a nanosecond after each
# kick. The bias is judged on this mean, so that such a spike does not count
# as current in an amplifier that is off, nor as a move of its bias point.
proc lnameas::period_mean {times values period} {
    set integral {0.0}
    set sum 0.0
    foreach time [lrange $times 1 end] previous_time [lrange $times 0 end-1] \
        value [lrange $values 1 end] previous [lrange $values 0 end-1] {
        set sum [expr {$sum + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        lappend integral $sum
    }
    set first [lindex $times 0]
    set index 0
    set means {}
    foreach time $times total $integral value $values {
        set from [expr {$time - $period}]
        if {$from < $first} {
            lappend means $value
            continue
        }
        while {[lindex $times $index+1] <= $from} {
            incr index
        }
        set low_time [lindex $times $index]
        set high_time [lindex $times $index+1]
        set low_value [lindex $values $index]
        set high_value [lindex $values $index+1]
        set weight [expr {$high_time > $low_time ? ($from - $low_time) / ($high_time - $low_time) : 0.0}]
        set at_from [expr {$low_value + $weight * ($high_value - $low_value)}]
        set before [expr {[lindex $integral $index] + 0.5 * ($low_value + $at_from) * ($from - $low_time)}]
        lappend means [expr {($total - $before) / $period}]
    }
    return $means
}

# Excess over each settling criterion of a mode, one list per criterion. The
# high-gain criterion reads the final currents of the segment from ends.
# A mode has settled once every excess stays negative.
proc lnameas::settle_excesses {target ends start ie1 ie2 stage1_on stage2_on byp_on vcc} {
    switch -- $target {
        high_gain {
            return [lmap currents [list $ie1 $ie2] final [dict get $ends $start] {
                lmap current $currents {expr {abs($current - $final) - 0.02 * abs($final)}}
            }]
        }
        bypass {
            return [list [lmap value $byp_on supply $vcc {expr {0.9 * $supply - $value}}] $stage1_on $stage2_on]
        }
        off {
            return [list [lmap value $byp_on supply $vcc {expr {$value - 0.1 * $supply}}] $stage1_on $stage2_on]
        }
    }
    fail "no settling criterion for the mode $target"
}

proc lnameas::modes_figures {table} {
    set times [scale $table time]
    foreach name {clk rst_n mode_0 mode_1 bias_off byp_on byp_iso ready vcc vsup isup ie1 ie2 icore} {
        set data($name) [column $table $name]
    }
    set segments [mode_segments $table]
    set period [clock_period $table]

    # Check the sequence
    set complete {}
    set interrupted 0
    foreach segment $segments {
        if {[dict get $segment ready] eq ""} {
            incr interrupted
        } else {
            lappend complete $segment
        }
    }
    set sequence [join [lmap segment $segments {
        format "%s at %.4g ns%s" [dict get $segment target] [expr {[dict get $segment start] * 1e9}] \
            [expr {[dict get $segment ready] eq "" ? " (interrupted)" : ""}]
    }] {, }]
    foreach target {high_gain bypass off} {
        set of($target) [lmap segment $complete {expr {[dict get $segment target] eq $target ? $segment : [continue]}}]
        if {![llength $of($target)]} {
            fail "no $target request reaches ready (requests: [expr {[llength $segments] ? $sequence : {none}}])"
        }
    }
    if {!$interrupted} {
        fail "every request reaches ready, so no request arrives during a wait (requests: $sequence)"
    }

    # Take the high-gain currents from the end of each segment
    set high_gain_ends [dict create]
    foreach segment $of(high_gain) {
        dict set high_gain_ends [dict get $segment start] \
            [lmap name {ie1 ie2} {tail_mean $times $data($name) $segment 0.05 $period}]
    }
    set i1 [highest [lmap ends [dict values $high_gain_ends] {lindex $ends 0}]]
    set i2 [highest [lmap ends [dict values $high_gain_ends] {lindex $ends 1}]]
    if {!($i1 > 0 && $i2 > 0)} {
        fail [format "the high-gain emitter currents %.4g and %.4g mA are not both positive" [expr {$i1 * 1e3}] [expr {$i2 * 1e3}]]
    }
    foreach name {ie1 ie2} {
        set smooth($name) [period_mean $times $data($name) $period]
    }
    set stage1_on [lmap current $smooth(ie1) {expr {$current - 0.01 * $i1}}]
    set stage2_on [lmap current $smooth(ie2) {expr {$current - 0.01 * $i2}}]

    # Settle each complete segment
    set settle [dict create high_gain {} bypass {} off {}]
    set margins {}
    foreach segment $complete {
        set start [dict get $segment start]
        set target [dict get $segment target]
        set excesses [settle_excesses $target $high_gain_ends $start $smooth(ie1) $smooth(ie2) \
            $stage1_on $stage2_on $data(byp_on) $data(vcc)]
        set time [expr {[last_excess $times $excesses $start [dict get $segment quiet]] - $start}]
        dict lappend settle $target $time
        lappend margins [expr {[dict get $segment ready] - $start - $time}]
    }

    # Find the closed path across a biased amplifier
    set closed [overlap_time $times [logic_excess $table byp_on] $stage1_on $stage2_on]

    # Take the powers at the ends of segments
    set power [tail_mean $times [lmap voltage $data(vsup) current $data(isup) {expr {$voltage * $current}}] \
        [lindex $of(bypass) end] 0.25 $period]
    if {!($power > 0)} {
        fail [format "the bypass supply power %.4g mW is not positive" [expr {$power * 1e3}]]
    }
    set core [expr {abs([tail_mean $times $data(icore) [lindex $of(off) end] 0.5 $period])}]

    dict create \
        hg_settle_ns [expr {[highest [dict get $settle high_gain]] * 1e9}] \
        bp_settle_ns [expr {[highest [dict get $settle bypass]] * 1e9}] \
        off_settle_ns [expr {[highest [dict get $settle off]] * 1e9}] \
        ready_margin_ns [expr {[lowest $margins] * 1e9}] \
        closed_biased_ns [expr {$closed * 1e9}] \
        bypass_power_mw [expr {$power * 1e3}] \
        off_core_tran_ua [expr {$core * 1e6}] \
        hg_ie1_ma [expr {$i1 * 1e3}] \
        hg_ie2_ma [expr {$i2 * 1e3}] \
        requests [llength $segments] \
        interrupted $interrupted
}

# Off current from the operating point taken with rst_n held low
# The reset state is off, so the pins must read off before the current counts.
proc lnameas::off_current_figures {table} {
    set file [dict get $table file]
    if {[dict get $table rows] != 1} {
        fail "$file holds [dict get $table rows] rows, an operating point has one"
    }
    foreach name {rst_n bias_off byp_on byp_iso vcc icore} {
        set value($name) [lindex [column $table $name] 0]
    }
    set supply $value(vcc)
    if {!($supply > 0)} {
        fail [format "%s has vcc at %.4g V" $file $supply]
    }
    foreach {name high} {rst_n 0 bias_off 1 byp_on 0 byp_iso 1} {
        set share [expr {$value($name) / $supply}]
        if {$high ? !($share > 0.9) : !($share < 0.1)} {
            fail [format "%s has %s at %.4g V of %.4g V, so the amplifier is not held in off by the reset" \
                $file $name $value($name) $supply]
        }
    }
    dict create off_core_ua [expr {abs($value(icore)) * 1e6}]
}

# Settling from the control pins, for the behavioural model

# Each crossing of bias_off or byp_on through half of vcc, in time order, as
# {time mode} with the mode that the two pins give after it. A pin pair with
# bias_off low and byp_on high is refused, because the path would then be
# closed across a biased amplifier.
proc lnameas::pin_changes {table} {
    set times [scale $table time]
    set excess(bias_off) [logic_excess $table bias_off]
    set excess(byp_on) [logic_excess $table byp_on]
    set edges {}
    foreach {name other} {bias_off byp_on byp_on bias_off} {
        foreach direction {rise fall} {
            foreach crossing [crossings $times $excess($name) $direction] {
                set level($name) [expr {$direction eq "rise"}]
                set level($other) [expr {[at_crossing $excess($other) $crossing] > 0}]
                set time [lindex $crossing 0]
                switch -- "$level(bias_off)$level(byp_on)" {
                    00 {set mode high_gain}
                    11 {set mode bypass}
                    10 {set mode off}
                    default {
                        fail [format "bias_off is low and byp_on high at %.6g ns" [expr {$time * 1e9}]]
                    }
                }
                lappend edges [list $time $mode]
            }
        }
    }
    lsort -real -index 0 $edges
}

# Time from the pin edge that completes each mode until that mode has
# settled, the largest for each mode, with the criteria of modes_figures and
# the sequencer's clock period. A segment is judged up to half a clock period
# before the first pin edge of the next change, where the modes bench's mode
# inputs would move. The high-gain currents are the means of about the last
# tenth of each high-gain segment, in whole clock periods.
proc lnameas::pin_settle_figures {table period} {
    set times [scale $table time]
    if {[llength $times] < 16} {
        fail "[dict get $table file] holds [llength $times] rows, too few for a mode sequence"
    }
    if {!([string is double -strict $period] && $period > 0)} {
        fail "the clock period must be a positive number of seconds, not '$period'"
    }
    foreach name {byp_on vcc ie1 ie2} {
        set data($name) [column $table $name]
    }

    # Cut the run at the pin edges
    # Every edge after the one that completes a mode belongs to the next change.
    set moves {}
    foreach name {bias_off byp_on byp_iso} {
        foreach direction {rise fall} {
            lappend moves {*}[lmap crossing [crossings $times [logic_excess $table $name] $direction] {lindex $crossing 0}]
        }
    }
    set changes [pin_changes $table]
    set segments {}
    foreach change $changes next [lrange $changes 1 end] {
        lassign $change start target
        set end [expr {[llength $next] ? [lindex $next 0] : [lindex $times end]}]
        set next_move $end
        foreach move $moves {
            if {$move > $start && $move < $next_move} {
                set next_move $move
            }
        }
        set quiet [expr {$next_move < [lindex $times end] ? $next_move - 0.5 * $period : $next_move}]
        if {!($quiet > $start)} {
            fail [format "the pins move again %.6g ns after the change into %s at %.6g ns, within half a clock period" \
                [expr {($next_move - $start) * 1e9}] $target [expr {$start * 1e9}]]
        }
        lappend segments [dict create target $target start $start end $end quiet $quiet]
    }
    foreach target {high_gain bypass off} {
        if {![llength [lsearch -all -index 1 $changes $target]]} {
            fail "the pins never change into $target"
        }
    }

    # Take the high-gain currents
    # A current that still drifts at the end of its segment gives a false
    # final value, so the two halves of the tail must agree within 0.5 %.
    set finals [dict create]
    foreach segment $segments {
        if {[dict get $segment target] ne "high_gain"} {
            continue
        }
        set start [dict get $segment start]
        set quiet [dict get $segment quiet]
        set periods [expr {max(2, 2 * int(floor(0.05 * ($quiet - $start) / $period)))}]
        set from [expr {$quiet - $periods * $period}]
        set middle [expr {$quiet - $periods / 2 * $period}]
        if {$from < $start} {
            fail [format "the high-gain segment at %.6g ns is shorter than two clock periods" [expr {$start * 1e9}]]
        }
        set ends {}
        foreach name {ie1 ie2} {
            set early [mean $times $data($name) $from $middle]
            set late [mean $times $data($name) $middle $quiet]
            set final [expr {0.5 * ($early + $late)}]
            if {!(abs($late - $early) <= 0.005 * abs($final))} {
                fail [format "%s still drifts by %.3g %% at the end of the high-gain change at %.6g ns" \
                    $name [expr {100.0 * ($late - $early) / $final}] [expr {$start * 1e9}]]
            }
            lappend ends $final
        }
        dict set finals $start $ends
    }
    set i1 [highest [lmap ends [dict values $finals] {lindex $ends 0}]]
    set i2 [highest [lmap ends [dict values $finals] {lindex $ends 1}]]
    if {!($i1 > 0 && $i2 > 0)} {
        fail [format "the high-gain emitter currents %.4g and %.4g mA are not both positive" [expr {$i1 * 1e3}] [expr {$i2 * 1e3}]]
    }
    foreach name {ie1 ie2} {
        set smooth($name) [period_mean $times $data($name) $period]
    }
    set stage1_on [lmap current $smooth(ie1) {expr {$current - 0.01 * $i1}}]
    set stage2_on [lmap current $smooth(ie2) {expr {$current - 0.01 * $i2}}]

    # Settle each segment
    set settle [dict create high_gain {} bypass {} off {}]
    foreach segment $segments {
        set start [dict get $segment start]
        set quiet [dict get $segment quiet]
        set target [dict get $segment target]
        set excesses [settle_excesses $target $finals $start $smooth(ie1) $smooth(ie2) \
            $stage1_on $stage2_on $data(byp_on) $data(vcc)]
        set settled [last_excess $times $excesses $start $quiet]
        if {!($settled < $quiet)} {
            fail [format "the change into %s at %.6g ns has not settled by %.6g ns" \
                $target [expr {$start * 1e9}] [expr {$quiet * 1e9}]]
        }
        dict lappend settle $target [expr {$settled - $start}]
    }

    dict create \
        hg_settle_pin_ns [expr {[highest [dict get $settle high_gain]] * 1e9}] \
        bp_settle_pin_ns [expr {[highest [dict get $settle bypass]] * 1e9}] \
        off_settle_pin_ns [expr {[highest [dict get $settle off]] * 1e9}] \
        pin_changes [llength $changes]
}

# Bypass path of lna_mode alone

proc lnameas::path_figures {table} {
    variable center
    dict create \
        path_s21_min_db [lowest [band_db $table S_2_1]] \
        path_s21_db [s21_db_at $table $center] \
        path_s11_max_db [highest [band_db $table S_1_1]] \
        path_s22_max_db [highest [band_db $table S_2_2]]
}
