# LNA core layout

# Device sizes and counts, in um, as the leaf schematics hold them
set size {
    q1      {count 6 nx 10}
    qr1     {count 6}
    q2      {count 3 nx 8}
    qr2     {count 2}
    chain1  {count 10}
    chain2  {count 12}
    rppd    {w 0.5 l 9.6}
    rfeed   {w 0.5 l 9.6}
    rballast {w 1 l 2}
    rload1  {w 1 l 100}
    rd      {w 2 l 16}
    rsnub   {w 4 l 5}
    rc1     {w 2 l 5.9}
    re1     {w 2 l 5}
    re2     {w 2 l 6}
    rout    {w 1 l 2.5}
    c1      46
    cex     8.2
    cc1     45
    cb1     20
    c2      36
    cex2    13.1
    cb2     20
    c3      22
    c4      7.5
    cd      60
    cdec    70
    csnub   {count 4 w 50}
}

set npn_dir [expr {[info exists env(NPN_DIR)] ? $env(NPN_DIR) : "build/gds"}]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds/lna_core.gds"}]

proc size {args} { return [dict get $::size {*}$args] }

# Row heights
set row_y 30
set row2_y 42
set row3_y 70

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

proc place_npn {name nx x y} {
    box values $x $y $x $y
    getcell npn13G2_nx$nx child 0 0
    identify $name
    select clear
}

proc pin {name x1 y1 x2 y2} {
    rect m7 $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 [expr {$y1 + 2}]
    label $name center m7
}

# Contacted substrate ring, 0.5 um of contacts on the centre line x1 y1 x2 y2.
# Contacts and Metal1 stop 0.3 um short of every wire box in cross, so that
# those wires can pass over the bare p+ Activ on Metal1.
proc sub_ring {x1 y1 x2 y2 cross} {
    set half 0.25
    foreach {ax1 ay1 ax2 ay2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2 \
            $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set side [list [expr {$ax1 - $half}] [expr {$ay1 - $half}] \
            [expr {$ax2 + $half}] [expr {$ay2 + $half}]]
        lassign $side sx1 sy1 sx2 sy2
        rect psd [expr {$sx1 - 0.07}] [expr {$sy1 - 0.07}] [expr {$sx2 + 0.07}] [expr {$sy2 + 0.07}]

        # Split the contacts around the crossing wires
        set axis [expr {$ay1 == $ay2 ? 0 : 1}]
        set start [lindex $side $axis]
        set pieces {}
        foreach wire [lsort -real -index $axis $cross] {
            lassign $wire wx1 wy1 wx2 wy2
            if {$wx1 >= $sx2 || $wx2 <= $sx1 || $wy1 >= $sy2 || $wy2 <= $sy1} continue
            lappend pieces $start [expr {[lindex $wire $axis] - 0.3}]
            set start [expr {[lindex $wire $axis+2] + 0.3}]
        }
        lappend pieces $start [lindex $side $axis+2]
        foreach {from to} $pieces {
            if {$to - $from < 1} continue
            lset side $axis $from
            lset side $axis+2 $to
            box values {*}$side
            sg13g2::subconn_draw
        }
    }
}

# Resistor row in one orientation, joined in series end to end.  Ends are
# widened on Metal1 to meet M1.d.  Returns the x of each segment.
proc resistor_row {prefix x0 pitch count y} {
    set w [size rppd w]
    set l [size rppd l]
    set half [expr {$l / 2.0}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        lappend xs $x
        place_device $prefix$k rppd $x $y w $w l $l bar 0 guard 0 vias 0
        foreach sign {1 -1} {
            rect m1 [expr {$x - 0.23}] [expr {$y + $sign * ($half + 0.095)}] \
                [expr {$x + 0.23}] [expr {$y + $sign * ($half + 0.385)}]
        }
    }
    return $xs
}

proc rppd_end {x y side} {
    set half [expr {[size rppd l] / 2.0}]
    if {$side eq "top"} {
        return [list [expr {$y + $half + 0.095}] [expr {$y + $half + 0.385}]]
    }
    return [list [expr {$y - $half - 0.385}] [expr {$y - $half - 0.095}]]
}

# Width of an npn13G2 and its bar ends, from its emitter count
proc npn_bar_end {nx} { return [expr {17.575 - 1.85 * (10 - $nx)}] }
proc npn_right {nx} { return [expr {20 - 1.85 * (10 - $nx)}] }

# One stage: substrate tie and ring, mirror chain under the replicas,
# replicas, RF transistors, ballast and feed, Cex above the first RF
# transistor and the bias bypass cap above the replicas.  Returns the points
# that the core wiring needs.
proc draw_stage {id x0 nq nx nrep nchain cex cb base_pin} {
    global row_y row2_y row3_y
    set chain_y 14
    set pitch 2.5

    # Substrate tie and vss stack
    box values [expr {$x0 - 3}] [expr {$row_y - 4}] [expr {$x0 - 2}] [expr {$row_y + 4}]
    sg13g2::subconn_draw
    tag vss m1 [expr {$x0 - 3}] [expr {$row_y - 4}] [expr {$x0 - 2}] [expr {$row_y + 4}]
    stack [expr {$x0 - 2.9}] [expr {$row_y - 3}] [expr {$x0 - 2.1}] [expr {$row_y + 3}] 1 4
    rect m4 [expr {$x0 - 4}] [expr {$row_y - 3}] [expr {$x0 - 1.5}] [expr {$row3_y - 0.5}]
    stack [expr {$x0 - 3.8}] [expr {$row3_y - 3.5}] [expr {$x0 - 1.7}] [expr {$row3_y - 0.7}] 4 5

    # Feed resistor and mirror chain
    set xs [resistor_row xrf$id [expr {$x0 + 1.5}] $pitch [expr {$nchain + 1}] $chain_y]
    set xfeed [lindex $xs 0]
    set chain [lrange $xs 1 end]
    lassign [rppd_end 0 $chain_y top] top1 top2
    lassign [rppd_end 0 $chain_y bottom] bot1 bot2
    rect m1 [expr {$xfeed - 0.23}] $top1 [expr {[lindex $chain 0] + 0.23}] $top2
    for {set k 0} {$k < $nchain - 1} {incr k} {
        if {$k % 2 == 0} {
            set y1 $bot1
            set y2 $bot2
        } else {
            set y1 $top1
            set y2 $top2
        }
        rect m1 [expr {[lindex $chain $k] - 0.23}] $y1 [expr {[lindex $chain $k+1] + 0.23}] $y2
    }
    set x_first [lindex $chain 0]
    set x_last [lindex $chain end]

    # Replicas
    set xr0 [expr {$x0 + 14}]
    set xr {}
    for {set k 0} {$k < $nrep} {incr k} {
        set x [expr {$xr0 + 7.35 * $k}]
        lappend xr $x
        place_npn xqr${id}_$k 1 $x $row_y
        rect m1 [expr {$x - 0.925}] [expr {$row_y + 1.01}] [expr {$x + 0.925}] [expr {$row_y + 5}]
        rect m1 [expr {$x - 0.975}] [expr {$row_y - 7}] [expr {$x + 0.975}] [expr {$row_y - 1.02}]
    }
    set xr_last [lindex $xr end]

    # Replica emitters through their own rsil to the tie
    set re_x [expr {$x0 + 8.5}]
    set re_w [size re$id w]
    set re_l [size re$id l]
    set re_y [expr {$row_y - 1}]
    place_device xre$id rsil $re_x $re_y w $re_w l $re_l bar 0 guard 0
    set pad [expr {$re_w / 2.0 - 0.07}]
    set re_top [expr {$re_y + $re_l / 2.0 + 0.055}]
    set re_bot [expr {$re_y - $re_l / 2.0 - 0.055}]
    rect m2 [expr {$re_x - $pad}] [expr {$row_y - 0.785}] [expr {$xr_last + 0.925}] [expr {$row_y + 0.77}]
    rect m2 [expr {$re_x - $pad}] [expr {$row_y}] [expr {$re_x + $pad}] [expr {$re_top + 0.29}]
    rect m2 [expr {$x0 - 3}] [expr {$re_bot - 0.29}] [expr {$re_x + $pad}] [expr {$re_bot}]
    rect m2 [expr {$x0 - 3}] [expr {$re_bot - 0.29}] [expr {$x0 - 2}] [expr {$row_y - 2}]

    # Reference node, replica collectors to the chain
    set iref_y1 [expr {$row_y + 3.5}]
    set iref_y2 [expr {$row_y + 5}]
    rect m1 [expr {$x_first - 0.4}] $iref_y1 [expr {$xr_last + 0.925}] $iref_y2
    rect m1 [expr {$x_first - 0.4}] $top1 [expr {$x_first + 0.4}] $iref_y2

    # Replica bases to the chain end
    set rb_x2 [expr {max($x_last, $xr_last + 0.975) + 0.4}]
    rect m1 [expr {$xr0 - 0.975}] [expr {$row_y - 7}] $rb_x2 [expr {$row_y - 4.5}]
    rect m1 [expr {$x_last - 0.4}] $top1 [expr {$x_last + 0.4}] [expr {$row_y - 4.5}]

    # Ballast under the base bus, feed along the bottom
    set x_rb [expr {$rb_x2 + 2.1}]
    set rb_y 17
    set rw [size rballast w]
    set rl [size rballast l]
    place_device xrb$id rsil $x_rb $rb_y w $rw l $rl bar 0 guard 0
    set rb_top [expr {$rb_y + $rl / 2.0 + 0.095}]
    set rb_bot [expr {$rb_y - $rl / 2.0 - 0.095}]
    rect m1 [expr {$x_rb - 0.48}] $rb_top [expr {$x_rb + 0.48}] [expr {$row_y - 6}]
    rect m1 [expr {$x_rb - 0.48}] 6.5 [expr {$x_rb + 0.48}] $rb_bot
    rect m1 [expr {$xfeed - 0.23}] 6.5 [expr {$x_rb + 0.48}] 7.3
    rect m1 [expr {$xfeed - 0.23}] 6.5 [expr {$xfeed + 0.23}] $bot2

    # RF transistors
    set q_pitch [expr {[npn_right $nx] + 3.35}]
    set xq0 [expr {max($xr_last + 7.35, $x_rb + 3.5)}]
    set xq {}
    for {set k 0} {$k < $nq} {incr k} {
        set x [expr {$xq0 + $q_pitch * $k}]
        lappend xq $x
        place_npn xq${id}_$k $nx $x $row_y
    }
    set bar_end [expr {[lindex $xq end] + [npn_bar_end $nx]}]
    set q_left [expr {$xq0 - 0.925}]

    # Collectors up, bases down, emitters joined
    foreach x $xq {
        rect m1 [expr {$x - 0.925}] [expr {$row_y + 1.02}] [expr {$x + [npn_bar_end $nx]}] [expr {$row_y + 7}]
        rect m1 [expr {$x - 0.975}] [expr {$row_y - 8}] [expr {$x + [npn_bar_end $nx] + 0.05}] [expr {$row_y - 1.02}]
    }
    set c_y1 [expr {$row_y + 5}]
    set c_y2 [expr {$row_y + 7}]
    rect m1 $q_left $c_y1 [expr {$bar_end + 10}] $c_y2
    rect m1 [expr {$x_rb - 0.48}] [expr {$row_y - 8}] $bar_end [expr {$row_y - 6}]
    rect m2 $q_left [expr {$row_y - 0.785}] $bar_end [expr {$row_y + 0.77}]
    rect m3 $q_left [expr {$row_y - 0.785}] $bar_end [expr {$row_y + 0.77}]
    rect m4 $q_left [expr {$row_y - 0.785}] $bar_end [expr {$row_y + 0.77}]
    box values [expr {$q_left + 0.1}] [expr {$row_y - 0.7}] [expr {$bar_end - 0.1}] [expr {$row_y + 0.69}]
    paint via2
    paint via3

    # Emitter plate down to the emitter pin
    set e_x1 [expr {[lindex $xq 1] - 0.925}]
    rect m4 $e_x1 1 $bar_end [expr {$row_y + 0.77}]
    stack [expr {$e_x1 + 1}] 1.5 [expr {$bar_end - 1}] 8.5 4 7
    set e_pin [list [expr {$e_x1 + 0.5}] 0 [expr {$bar_end - 0.5}] 9]

    # Base stack under the first transistor
    set b_x1 [expr {$xq0 + 1}]
    set b_x2 [expr {$xq0 + 7}]
    rect m1 $b_x1 11 $b_x2 [expr {$row_y - 6}]
    if {$base_pin} {
        stack [expr {$b_x1 + 0.5}] 11.5 [expr {$b_x2 - 0.5}] 18.5 1 7
        set b_pin [list $b_x1 0 $b_x2 19]
    } else {
        stack [expr {$b_x1 + 0.5}] 11.5 [expr {$b_x2 - 0.5}] 18.5 1 6
        set b_pin {}
    }

    # Cex above the first transistor, e on Metal5 and b on TopMetal1
    set cex_x [expr {$xq0 + $cex / 2.0 + 0.5}]
    set cex_y [expr {$row2_y + $cex / 2.0 + 0.6}]
    place_cap xcex$id $cex $cex_x $cex_y
    rect m5 [expr {$cex_x - 2}] [expr {$row_y - 0.785}] [expr {$cex_x + 2}] [expr {$row2_y + 0.6}]
    box values [expr {$cex_x - 1.9}] [expr {$row_y - 0.7}] [expr {$cex_x + 1.9}] [expr {$row_y + 0.69}]
    paint via4
    rect m6 $b_x1 11 $b_x2 $cex_y

    # Bias bypass cap above the replicas, iref on TopMetal1 and vss on Metal5
    set cb_x [expr {$xq0 - 3 - $cb / 2.0 - 0.6}]
    set cb_y [expr {$row2_y + $cb / 2.0 + 0.6}]
    place_cap xcb$id $cb $cb_x $cb_y
    set s_x1 [expr {$cb_x - $cb / 2.0 + 1}]
    rect m1 $s_x1 [expr {$row_y + 3}] [expr {$s_x1 + 4}] [expr {$row_y + 7}]
    stack [expr {$s_x1 + 0.5}] [expr {$row_y + 3.5}] [expr {$s_x1 + 3.5}] [expr {$row_y + 6.5}] 1 6
    rect m6 [expr {$s_x1}] [expr {$row_y + 3}] [expr {$s_x1 + 4}] $cb_y
    rect m5 [expr {$cb_x - 2}] [expr {$cb_y}] [expr {$cb_x + 2}] $row3_y

    # Collector stack at the right end
    set c_stack [list [expr {$bar_end + 4}] [expr {$row_y + 3}] [expr {$bar_end + 10}] [expr {$row_y + 9}]]
    lassign $c_stack x1 y1 x2 y2
    stack [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}] 1 7

    # Substrate ring around the replicas and RF transistors.  Its left side
    # runs through the tie, which holds the vss label, and its bottom side
    # between the chain resistor heads and the base buses.  The right side
    # sits 3.15 um past the bar end to keep pSD.b to the last transistor.
    set ring_y1 20.2
    sub_ring [expr {$x0 - 2.5}] $ring_y1 [expr {$bar_end + 3.15}] [expr {$row_y + 7.75}] [list \
        [list [expr {$x_first - 0.4}] $top1 [expr {$x_first + 0.4}] $iref_y2] \
        [list [expr {$x_last - 0.4}] $top1 [expr {$x_last + 0.4}] [expr {$row_y - 4.5}]] \
        [list [expr {$x_rb - 0.48}] $rb_top [expr {$x_rb + 0.48}] [expr {$row_y - 6}]] \
        [list $b_x1 11 $b_x2 [expr {$row_y - 6}]] \
        [list $q_left $c_y1 [expr {$bar_end + 10}] $c_y2]]

    # Strap the ring to the vss end of the replica emitter resistor
    set re_half [expr {$re_w / 2.0 - 0.02}]
    rect m1 [expr {$re_x - $re_half}] $ring_y1 [expr {$re_x + $re_half}] [expr {$re_y - $re_l / 2.0 - 0.095}]

    return [dict create xq $xq bar_end $bar_end e_pin $e_pin b_pin $b_pin \
        b_stack [list $b_x1 11 $b_x2 19] c_stack $c_stack \
        iref [list [expr {$x_first - 0.4}] $iref_y1 [expr {$x_first + 0.4}] $iref_y2] \
        cb_x $cb_x cex_x $cex_x]
}

# Cell and kit transistors
gds readonly true
foreach nx [lsort -unique [list [size q1 nx] [size q2 nx] 1]] {
    gds read [file join $npn_dir npn13G2_nx$nx.gds]
}
load lna_core
box values 0 0 0 0

# Input cap C1, rfin on its top plate and lbp on its bottom plate
set c1 [size c1]
set c1_x [expr {$c1 / 2.0 + 2}]
set c1_y [expr {$c1 / 2.0 + 12}]
place_cap xc1 $c1 $c1_x $c1_y
rect m6 0 [expr {$c1_y - 3}] [expr {$c1_x - $c1 / 2.0 + 1}] [expr {$c1_y + 3}]
tag rfin m6 0 [expr {$c1_y - 3}] 2 [expr {$c1_y + 3}]
rect m5 [expr {$c1_x - 5}] 1 [expr {$c1_x + 5}] [expr {$c1_y - $c1 / 2.0}]
stack [expr {$c1_x - 4}] 1.5 [expr {$c1_x + 4}] 6.5 5 7
pin lbp [expr {$c1_x - 5}] 0 [expr {$c1_x + 5}] 7

# Stage 1
set s1_x0 [expr {$c1_x + $c1 / 2.0 + 6}]
set s1 [draw_stage 1 $s1_x0 [size q1 count] [size q1 nx] [size qr1 count] \
    [size chain1 count] [size cex] [size cb1] 1]
tag iref1 m1 {*}[dict get $s1 iref]
pin b1 {*}[dict get $s1 b_pin]
pin e1 {*}[dict get $s1 e_pin]
lassign [dict get $s1 c_stack] c1_sx1 c1_sy1 c1_sx2 c1_sy2
pin c1 $c1_sx1 0 $c1_sx2 $c1_sy2

# Rload1 from c1 up to vcc, right of the vc1 pin
set rl [size rload1 l]
set rload_x [expr {$c1_sx2 + 14.5}]
set vc1_x1 [expr {$rload_x - 10.5}]
set vc1_x2 [expr {$rload_x - 4.5}]
set rload_y [expr {$row_y + 10 + $rl / 2.0}]
place_device xrload1 rsil $rload_x $rload_y w [size rload1 w] l $rl bar 0 guard 0
rect m1 $c1_sx2 [expr {$row_y + 5}] [expr {$rload_x + 0.48}] [expr {$row_y + 7}]
rect m1 [expr {$rload_x - 0.48}] [expr {$row_y + 5}] [expr {$rload_x + 0.48}] [expr {$row_y + 10}]
set rload_top [expr {$rload_y + $rl / 2.0 + 0.095}]

# Coupling cap C2, c1 on its top plate
set c2 [size c2]
set c2_x [expr {$rload_x + 5 + $c2 / 2.0}]
set c2_y [expr {$c2 / 2.0 + 12}]
place_cap xc2 $c2 $c2_x $c2_y
rect m6 [expr {$c1_sx1 - 0.5}] [expr {$c1_sy1}] [expr {$c2_x}] [expr {$c1_sy2}]

# Stage 2
set s2_x0 [expr {$c2_x + $c2 / 2.0 + 4}]
set s2 [draw_stage 2 $s2_x0 [size q2 count] [size q2 nx] [size qr2 count] \
    [size chain2 count] [size cex2] [size cb2] 0]
tag iref2 m1 {*}[dict get $s2 iref]
pin e2 {*}[dict get $s2 e_pin]
lassign [dict get $s2 c_stack] c2_sx1 c2_sy1 c2_sx2 c2_sy2
pin c2 $c2_sx1 0 $c2_sx2 $c2_sy2

# b2 from the C2 bottom plate to the stage-2 base stack
lassign [dict get $s2 b_stack] bx1 by1 bx2 by2
rect m5 [expr {$c2_x}] 12 $bx2 15

# vc2 pin beside c2
set vc2_x1 [expr {$c2_sx2 + 4}]
set vc2_x2 [expr {$vc2_x1 + 6}]

# Output match, C3 in series and C4 to vss
set c3 [size c3]
set c4 [size c4]
set c3_x [expr {$vc2_x2 + 3 + $c3 / 2.0 + 0.6}]
set c3_y 30
place_cap xc3 $c3 $c3_x $c3_y
rect m6 [expr {$c2_sx1 - 0.5}] $c2_sy1 $c3_x $c2_sy2
set c4_y [expr {$c3_y + $c3 / 2.0 + 0.6 + 4 + $c4 / 2.0 + 0.6}]
place_cap xc4 $c4 $c3_x $c4_y
set out_x1 [expr {$c3_x + $c3 / 2.0 - 1}]
set out_x2 [expr {$c3_x + $c3 / 2.0 + 6}]
rect m5 $out_x1 $c3_y $out_x2 [expr {$c4_y + 2.5}]
rect m6 [expr {$c3_x}] [expr {$c4_y - 2.5}] [expr {$out_x2 + 4}] [expr {$c4_y + 2.5}]
stack [expr {$out_x1 + 3}] [expr {$c4_y - 2}] [expr {$out_x2 - 1}] [expr {$c4_y + 2}] 5 6
tag rfout m6 [expr {$out_x2 + 2}] [expr {$c4_y - 2.5}] [expr {$out_x2 + 4}] [expr {$c4_y + 2.5}]
rect m5 [expr {$c3_x - 2}] $c4_y [expr {$c3_x + 2}] $row3_y

# Rout from rfout to vss, left of C4
set ro_x [expr {$c3_x - 10}]
set ro_l [size rout l]
place_device xrout rppd $ro_x $c4_y w [size rout w] l $ro_l bar 0 guard 0 vias 0
set ro_half [expr {$ro_l / 2.0}]
rect m1 [expr {$ro_x - 0.23}] [expr {$c4_y + $ro_half + 0.095}] [expr {$ro_x + 0.23}] [expr {$c4_y + $ro_half + 0.385}]
rect m1 [expr {$ro_x - 0.23}] [expr {$c4_y - $ro_half - 0.385}] [expr {$ro_x + 0.23}] [expr {$c4_y - $ro_half - 0.095}]
rect m1 [expr {$ro_x - 0.4}] [expr {$c4_y + $ro_half + 0.095}] [expr {$ro_x + 0.4}] [expr {$c4_y + 7}]
stack [expr {$ro_x - 0.5}] [expr {$c4_y + 6}] [expr {$ro_x + 0.5}] [expr {$c4_y + 8}] 1 5
rect m5 [expr {$ro_x - 0.8}] [expr {$c4_y + 6}] [expr {$c3_x}] [expr {$c4_y + 8}]
set ro_stack [expr {$c3_y + $c3 / 2.0 + 1.6}]
rect m1 [expr {$ro_x - 0.4}] $ro_stack [expr {$ro_x + 0.4}] [expr {$c4_y - $ro_half - 0.095}]
stack [expr {$ro_x - 0.5}] $ro_stack [expr {$ro_x + 0.5}] [expr {$ro_stack + 2}] 1 5
rect m5 [expr {$ro_x - 0.8}] [expr {$c3_y}] [expr {$ro_x + 0.8}] [expr {$ro_stack + 1}]

# Snubber: four plates in a 2 x 2 array, joined at their common corner
set sw [size csnub w]
set spitch [expr {$sw + 2.4}]
set snub_x [expr {$s1_x0 + $spitch}]
set snub_y [expr {$row3_y + $sw / 2.0 + 0.6 + $spitch / 2.0}]
set k 0
foreach dx {-0.5 0.5} {
    foreach dy {-0.5 0.5} {
        place_cap xcsnub$k $sw [expr {$snub_x + $dx * $spitch}] [expr {$snub_y + $dy * $spitch}]
        incr k
    }
}
rect m5 [expr {$snub_x - 6.2}] [expr {$snub_y - 30}] [expr {$snub_x + 6.2}] [expr {$snub_y + 30}]
rect m6 [expr {$snub_x - 6.2}] [expr {$snub_y - 30}] [expr {$snub_x + 6.2}] [expr {$snub_y + 30}]
set snub_right [expr {$snub_x + $spitch / 2.0 + $sw / 2.0 + 0.6}]

# Cc1 on vc1, between the snubber and Rload1
set cc1 [size cc1]
set cc1_x [expr {$rload_x - 4 - $cc1 / 2.0 - 0.6}]
set cc1_y [expr {$row3_y + $cc1 / 2.0 + 0.6}]
place_cap xcc1 $cc1 $cc1_x $cc1_y

# Rsnub above Rload1, vcc between them
set rs_w [size rsnub w]
set rs_l [size rsnub l]
set rsnub_y [expr {$rload_top + 10 + $rs_l / 2.0}]
place_device xrsnub rsil $rload_x $rsnub_y w $rs_w l $rs_l bar 0 guard 0
set rs_bot [expr {$rsnub_y - $rs_l / 2.0 - 0.095}]
set rs_top [expr {$rsnub_y + $rs_l / 2.0 + 0.095}]
rect m1 [expr {$rload_x - 0.48}] $rload_top [expr {$rload_x + 0.48}] $rs_bot
set vcc_y [expr {($rload_top + $rs_bot) / 2.0}]
rect m1 [expr {$rload_x - 2}] [expr {$vcc_y - 2}] [expr {$rload_x + 2}] [expr {$vcc_y + 2}]
stack [expr {$rload_x - 1.5}] [expr {$vcc_y - 1.5}] [expr {$rload_x + 1.5}] [expr {$vcc_y + 1.5}] 1 6
rect m1 [expr {$rload_x - 2}] [expr {$rs_top}] [expr {$rload_x + 2}] [expr {$rs_top + 4}]
stack [expr {$rload_x - 1.5}] [expr {$rs_top + 0.5}] [expr {$rload_x + 1.5}] [expr {$rs_top + 3.5}] 1 6
rect m6 [expr {$snub_right - 3}] [expr {$rs_top}] [expr {$rload_x + 2}] [expr {$rs_top + 4}]

# Rc1 beside Rsnub, vcc at its bottom and vc1 up on TopMetal2
set rc_w [size rc1 w]
set rc_l [size rc1 l]
set rc1_x [expr {$rload_x + 5.5}]
set rc1_y [expr {$rs_bot + 0.095 + $rc_l / 2.0}]
place_device xrc1 rsil $rc1_x $rc1_y w $rc_w l $rc_l bar 0 guard 0
set rc1_top [expr {$rc1_y + $rc_l / 2.0 + 0.095}]
rect m1 $rload_x [expr {$rs_bot - 0.21}] $rc1_x $rs_bot
rect m1 [expr {$rc1_x - 0.98}] $rc1_top [expr {$rc1_x + 0.98}] [expr {$rc1_top + 3}]
stack [expr {$rc1_x - 1}] [expr {$rc1_top + 1}] [expr {$rc1_x + 1}] [expr {$rc1_top + 4}] 1 7
rect m7 $vc1_x1 [expr {$rc1_top + 0.5}] [expr {$rc1_x + 1.5}] [expr {$rc1_top + 4.5}]
pin vc1 $vc1_x1 0 $vc1_x2 [expr {$rc1_top + 4.5}]
box values [expr {$vc1_x1 + 0.5}] [expr {$row3_y + 3}] [expr {$vc1_x2 - 1.5}] [expr {$row3_y + 7}]
paint via6

# Supply decoupling Cdec, vcc on its top plate
set cdec [size cdec]
set cdec_x [expr {$rc1_x + 5 + $cdec / 2.0 + 0.6}]
set cdec_y [expr {$row3_y + $cdec / 2.0 + 0.6}]
place_cap xcdec $cdec $cdec_x $cdec_y
rect m6 [expr {$rload_x - 2}] [expr {$vcc_y - 2}] [expr {$cdec_x}] [expr {$vcc_y + 2}]
rect m6 [expr {$rload_x + 1}] [expr {$cdec_y}] [expr {$cdec_x}] [expr {$vcc_y + 2}]
tag vcc m6 [expr {$rload_x - 2}] [expr {$vcc_y - 2}] [expr {$rload_x + 2}] [expr {$vcc_y + 2}]
set cdec_right [expr {$cdec_x + $cdec / 2.0 + 0.6}]

# Rd from vcc to vc2, and Cd on vc2
set rd_w [size rd w]
set rd_l [size rd l]
set rd_x [expr {$cdec_right + 4}]
set rd_y [expr {$row3_y + 30}]
place_device xrd rsil $rd_x $rd_y w $rd_w l $rd_l bar 0 guard 0
set rd_top [expr {$rd_y + $rd_l / 2.0 + 0.095}]
set rd_bot [expr {$rd_y - $rd_l / 2.0 - 0.095}]
rect m1 [expr {$rd_x - 0.98}] $rd_top [expr {$rd_x + 0.98}] [expr {$rd_top + 2}]
rect m6 [expr {$cdec_x}] [expr {$rd_top + 1.5}] [expr {$rd_x + 1.5}] [expr {$rd_top + 4.5}]
stack [expr {$rd_x - 1}] [expr {$rd_top + 2}] [expr {$rd_x + 1}] [expr {$rd_top + 4}] 1 6
rect m1 [expr {$rd_x - 0.98}] [expr {$rd_bot - 2}] [expr {$rd_x + 0.98}] $rd_bot
stack [expr {$rd_x - 1}] [expr {$rd_bot - 4}] [expr {$rd_x + 1}] [expr {$rd_bot - 2}] 1 6

set cd [size cd]
set cd_x [expr {$rd_x + 4 + $cd / 2.0 + 0.6}]
set cd_y [expr {$row3_y + $cd / 2.0 + 0.6}]
place_cap xcd $cd $cd_x $cd_y
rect m6 [expr {$rd_x - 1.5}] [expr {$rd_bot - 4.5}] [expr {$cd_x}] [expr {$rd_bot - 1.5}]
set cd_right [expr {$cd_x + $cd / 2.0 + 0.6}]

# vc2 pin, from the Cd top plate down to the edge
box values [expr {$cd_right - 7}] [expr {$row3_y + 3}] [expr {$cd_right - 3}] [expr {$row3_y + 7}]
paint via6
rect m7 [expr {$cd_right - 7.5}] [expr {$row3_y + 2.5}] $vc2_x2 [expr {$row3_y + 7.5}]
pin vc2 $vc2_x1 0 $vc2_x2 [expr {$row3_y + 7.5}]

# vss strap under the row-3 plates
rect m5 [expr {$s1_x0 - 4}] [expr {$row3_y - 4}] [expr {$c3_x + 2}] $row3_y

# Write the layout
gds write $out
puts "wrote $out"
quit -noprompt
