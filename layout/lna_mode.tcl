# Gain-step switch block layout

set cell_dir [expr {[info exists env(CELL_DIR)] ? $env(CELL_DIR) : "build/gds"}]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds/lna_mode.gds"}]

# Block outline, the core's lower edge faces the top edge
set width 462
set height 142

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

proc place_cell {name cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select clear
}

proc pin {name x1 y1 x2 y2} {
    rect m7 $x1 $y1 $x2 $y2
    tag $name m7 $x1 $y1 $x2 $y2
}

proc tie {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

# Tracks: one Metal3 line per net between the resistors and the devices.
# Devices drop to them on Metal4 and resistors rise to them on Metal2.
set track_y 57
foreach net {vss gd byp_on byp_iso bias_off vch vcc na nb mid gate_a gate_b gate_iso dt nwell} {
    dict set tracks $net $track_y
    set track_y [expr {$track_y + 2.5}]
}
set taps {}

proc drop {net x y} {
    global tracks taps
    set ty [dict get $::tracks $net]
    rect m4 [expr {$x - 0.5}] [expr {$ty - 0.5}] [expr {$x + 0.5}] $y
    stack [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}] 3 4
    dict lappend taps $net $x
}

proc rise {net x y} {
    global tracks taps
    set ty [dict get $::tracks $net]
    rect m2 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [expr {$ty + 0.5}]
    stack [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}] 2 3
    dict lappend taps $net $x
}

# nMOS from the kit's PCell, 5 um fingers at a 0.51 um pitch.  Gates are
# joined by a contacted poly bar above the fingers, drains (odd strips) by a
# Metal2 bar low in the device and sources (even strips) by one high in it.
# A source on vss instead runs its strips down into a substrate tie.
# Returns the device's right edge.
proc mos {name ng x y source_tie} {
    place_cell $name nmos_ng$ng $x $y
    set right [expr {$x + 0.51 * $ng + 0.3}]
    set last_gate [expr {$x + 0.34 + 0.51 * ($ng - 1)}]

    # Gate bar
    for {set k 0} {$k < $ng} {incr k} {
        set gx [expr {$x + 0.34 + 0.51 * $k}]
        rect poly $gx [expr {$y + 5.1}] [expr {$gx + 0.13}] [expr {$y + 5.9}]
    }
    rect poly [expr {$x + 0.25}] [expr {$y + 5.5}] [expr {$last_gate + 0.13}] [expr {$y + 5.9}]
    rect m1 [expr {$x - 1.5}] [expr {$y + 5.57}] [expr {$last_gate + 0.13}] [expr {$y + 5.83}]
    for {set k 0} {$k < $ng} {incr k 2} {
        set cx [expr {$x + 0.325 + 0.51 * $k}]
        rect pc $cx [expr {$y + 5.62}] [expr {$cx + 0.16}] [expr {$y + 5.78}]
    }
    stack [expr {$x - 1.2}] [expr {$y + 5.6}] [expr {$x - 0.8}] [expr {$y + 5.9}] 1 4

    # Drain and source straps
    for {set k 0} {$k <= $ng} {incr k} {
        set sx [expr {$x + 0.15 + 0.51 * $k}]
        if {$k % 2} {
            set vy [expr {$y + 0.6}]
        } elseif {$source_tie} {
            rect m1 [expr {$sx - 0.08}] [expr {$y - 1.5}] [expr {$sx + 0.08}] $y
            continue
        } else {
            set vy [expr {$y + 4.2}]
        }
        rect m1 [expr {$sx - 0.13}] [expr {$vy - 0.15}] [expr {$sx + 0.13}] [expr {$vy + 0.35}]
        rect via1 [expr {$sx - 0.1}] $vy [expr {$sx + 0.1}] [expr {$vy + 0.2}]
    }
    rect m2 $x [expr {$y + 0.3}] $right [expr {$y + 1.1}]
    if {$source_tie} {
        tie [expr {$x + 0.07}] [expr {$y - 1.7}] [expr {$right - 0.07}] [expr {$y - 1.2}]
        stack [expr {$x + 0.3}] [expr {$y - 1.65}] [expr {$x + 0.9}] [expr {$y - 1.25}] 1 4
        drop vss [expr {$x + 0.5}] [expr {$y - 1.45}]
    } else {
        rect m2 $x [expr {$y + 3.9}] $right [expr {$y + 4.7}]
    }
    return $right
}

# Straight rppd segments in a row at the given pitch, joined in series by
# Metal1 at alternate ends.  Returns the x of each segment.
set bank_y 30
proc rppd_group {prefix x0 pitch count length} {
    global bank_y
    set half [expr {$length / 2.0}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        lappend xs $x
        place_device $prefix$k rppd $x $bank_y w 0.5 l $length bar 0 guard 0 vias 0
        foreach sign {1 -1} {
            rect m1 [expr {$x - 0.23}] [expr {$bank_y + $sign * ($half + 0.095)}] \
                [expr {$x + 0.23}] [expr {$bank_y + $sign * ($half + 0.385)}]
        }
        if {$k > 0} {
            set sign [expr {$k % 2 ? 1 : -1}]
            rect m1 [expr {$x - $pitch - 0.23}] [expr {$bank_y + $sign * ($half + 0.095)}] \
                [expr {$x + 0.23}] [expr {$bank_y + $sign * ($half + 0.385)}]
        }
    }
    return $xs
}

# Terminal at the top end of a segment, risen in place
proc top_end {net x length} {
    global bank_y
    set y [expr {$bank_y + $length / 2.0 + 0.24}]
    stack [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 1 2
    rise $net $x $y
}

# Terminal at the bottom end of a segment, risen between it and its right neighbour
proc bottom_end {net x length} {
    global bank_y
    set y [expr {$bank_y - $length / 2.0 - 0.24}]
    set rx [expr {$x + 1.25}]
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$rx + 0.45}] [expr {$y + 0.145}]
    stack [expr {$rx - 0.15}] [expr {$y - 1.35}] [expr {$rx + 0.15}] [expr {$y - 1.05}] 1 2
    rect m1 [expr {$rx - 0.45}] [expr {$y - 1.65}] [expr {$rx + 0.45}] $y
    rise $net $rx [expr {$y - 1.2}]
}

# Bottom end on vss, with a substrate tie under its riser
proc bottom_tie {x length} {
    global bank_y
    bottom_end vss $x $length
    set y [expr {$bank_y - $length / 2.0 - 0.24}]
    set rx [expr {$x + 1.25}]
    tie [expr {$rx - 0.4}] [expr {$y - 2.5}] [expr {$rx + 0.4}] [expr {$y - 2}]
}

# Kit cells
gds readonly true
foreach name {nmos_ng2 nmos_ng4 nmos_ng16 nmos_ng20 isolbox_30} {
    gds read [file join $cell_dir $name.gds]
}
load lna_mode
box values 0 0 0 0

# Input DC block Cin, rfin on its top plate and na on its bottom plate
place_cap xcin 40 23 117
stack 4.5 131.5 7.5 135.5 6 7
pin rfin 3 130 9 $height
rect m5 20 93.5 147 95.5
rect m5 20 93.5 40 97

# Isolated p-well for the series switches, its n-well ring on nwell
set well_x 150
set well_y 92
place_cell xdwell isolbox_30 $well_x $well_y
stack 159.8 91.26 160.2 91.66 1 4
rect m4 159.5 [expr {[dict get $tracks nwell] - 0.5}] 160.5 91.66
stack 159.8 [expr {[dict get $tracks nwell] - 0.2}] 160.2 [expr {[dict get $tracks nwell] + 0.2}] 3 4
dict lappend taps nwell 160

# Series switches Sa and Sb side by side, sources on mid
set sa_x 152
set sb_x 165
set s_y 108
set sa_right [mos xsa 20 $sa_x $s_y 0]
set sb_right [mos xsb 20 $sb_x $s_y 0]
rect m2 $sa_x [expr {$s_y + 3.9}] $sb_right [expr {$s_y + 4.7}]

# Well tap on mid, joined to the sources between the switches
tie 153 104 175 104.5
rect m1 163.3 104 164.2 [expr {$s_y + 4.5}]
stack 163.65 [expr {$s_y + 4.15}] 163.85 [expr {$s_y + 4.45}] 1 2
stack 155.8 104.05 156.2 104.45 1 4
drop mid 156 104.25

# na from Sa's drains to the Cin line, nb from Sb's drains out to the right
rect m2 145 [expr {$s_y + 0.3}] $sa_x [expr {$s_y + 1.1}]
stack 145.5 [expr {$s_y + 0.5}] 146.5 [expr {$s_y + 0.9}] 2 5
rect m5 145 93.5 147 [expr {$s_y + 1.2}]
rect m2 $sb_right [expr {$s_y + 0.3}] 182 [expr {$s_y + 1.1}]
stack 180.5 [expr {$s_y + 0.5}] 181.5 [expr {$s_y + 0.9}] 2 5
rect m5 180 93.5 182 [expr {$s_y + 1.2}]
rect m5 180 93.5 414 95.5

# Gate feeds of Sa and Sb
drop gate_a [expr {$sa_x - 1}] [expr {$s_y + 5.75}]
stack [expr {$sb_right + 0.6}] [expr {$s_y + 5.6}] [expr {$sb_right + 1}] [expr {$s_y + 5.9}] 1 4
rect m1 [expr {$sb_right - 0.6}] [expr {$s_y + 5.57}] [expr {$sb_right + 1}] [expr {$s_y + 5.83}]
drop gate_b [expr {$sb_right + 0.8}] [expr {$s_y + 5.75}]

# Taps of na and nb for their dividers
stack 139.8 94.3 140.2 94.7 4 5
drop na 140 94.5
stack 299.8 94.3 300.2 94.7 4 5
drop nb 300 94.5

# Shunt switch Siso from mid to vss
set dev_y 100
set siso_x 185
set siso_right [mos xsiso 4 $siso_x $dev_y 1]
stack [expr {$siso_right + 0.4}] [expr {$dev_y + 0.5}] [expr {$siso_right + 0.8}] [expr {$dev_y + 0.9}] 2 4
rect m2 $siso_right [expr {$dev_y + 0.3}] [expr {$siso_right + 1.1}] [expr {$dev_y + 1.1}]
drop mid [expr {$siso_right + 0.6}] [expr {$dev_y + 0.7}]
drop gate_iso [expr {$siso_x - 1}] [expr {$dev_y + 5.75}]

# Mirror stops and Sb1, drains up to the pins that face the core
foreach {name ng x net pin_x} {xsr1 2 56 iref1 55 xsb1 16 112 b1 116 xsr2 2 322 iref2 320} {
    set right [mos $name $ng $x $dev_y 1]
    set riser [expr {$right + 1.5}]
    rect m2 $right [expr {$dev_y + 0.3}] [expr {$riser + 0.5}] [expr {$dev_y + 1.1}]
    stack [expr {$riser - 1}] [expr {$dev_y - 0.3}] [expr {$riser + 1}] [expr {$dev_y + 1.7}] 2 7
    rect m7 [expr {$riser - 1.5}] [expr {$dev_y - 0.8}] [expr {$riser + 1.5}] $height
    pin $net $pin_x [expr {$height - 6}] [expr {$riser + 1.5}] $height
    drop gd [expr {$x - 1}] [expr {$dev_y + 5.75}]
}

# Output detune: Cdt from c2 to dt, Sc2 from dt to vss
place_cap xcdt 18 404 112
stack 403.5 115.5 406.5 119.5 6 7
pin c2 402 115 408 $height
set sc2_x 386
set sc2_right [mos xsc2 4 $sc2_x $dev_y 1]
rect m2 $sc2_right [expr {$dev_y + 0.3}] 392 [expr {$dev_y + 1.1}]
stack 390.8 [expr {$dev_y + 0.5}] 391.2 [expr {$dev_y + 0.9}] 2 5
rect m5 390.5 [expr {$dev_y + 0.2}] 396 103
drop dt 391 [expr {$dev_y + 0.7}]
drop gd [expr {$sc2_x - 1}] [expr {$dev_y + 5.75}]

# Output DC block Cout, nb on its top plate and rfout on its bottom plate
place_cap xcout 40 436 117
stack 412.6 94.0 413.6 95.0 5 6
rect m6 412.3 93.7 420 99
rect m5 456 99 462 105
stack 458.5 100.5 460.5 103.5 5 7
rect m7 456 99 462 $height
pin rfout 456 [expr {$height - 6}] 462 $height

# Sequencer rail filter, Rctrl from vcc and Cctrl to vss
place_cap xcctrl 36 440 28
set rctrl_x 415
place_device xrctrl rsil $rctrl_x 28 w 1 l 5.5 bar 0 guard 0
rise vcc $rctrl_x 31
stack [expr {$rctrl_x - 0.4}] 24.3 [expr {$rctrl_x + 0.4}] 25.1 2 6
rect m6 [expr {$rctrl_x - 0.9}] 23.7 423 25.7
stack 437.5 11 441.5 14 6 7
pin vdd_ctrl 436 0 442 14.5
tie 421 4 425 5
stack 422.8 4.3 423.2 4.7 1 5
rect m5 421.5 4 424.5 10
rise vss 423 4.5

# Resistor bank, one group per resistor in the schematic's segments
set pitch 2.5
set x 195
foreach {prefix count length first second} {
    xrga     1 40   byp_on   gate_a
    xrgb     1 40   byp_on   gate_b
    xrgi     1 24   byp_iso  gate_iso
    xrgi2_   12 40  gate_iso bias_off
    xrna_    2 40   na       vch
    xrmid_   2 40   mid      vch
    xrnb_    2 40   nb       vch
    xrtop_   3 38.4 byp_on   vch
    xrbottom 1 9.6  vss      vch
    xrnwell  1 38.4 vcc      nwell
    xrdt_    2 40   dt       vss
    xrgd1    1 40   bias_off gd
    xrgd2_   12 40  gd       byp_iso
} {
    set xs [rppd_group $prefix $x $pitch $count $length]
    if {$first eq "vss"} {
        bottom_tie [lindex $xs 0] $length
    } else {
        bottom_end $first [lindex $xs 0] $length
    }
    if {$second eq "vss"} {
        bottom_tie [lindex $xs end] $length
    } elseif {$count % 2} {
        top_end $second [lindex $xs end] $length
    } else {
        bottom_end $second [lindex $xs end] $length
    }
    set x [expr {[lindex $xs end] + $pitch}]
}

# Control and supply pins on the lower edge, up to their tracks on Metal4
foreach {net pin_x} {bias_off 60 byp_on 80 byp_iso 100 vcc 130} {
    stack [expr {$pin_x + 1}] 1 [expr {$pin_x + 5}] 5 4 7
    pin $net $pin_x 0 [expr {$pin_x + 6}] 6
    set ty [dict get $tracks $net]
    rect m4 [expr {$pin_x + 2.5}] 1 [expr {$pin_x + 3.5}] [expr {$ty + 0.5}]
    stack [expr {$pin_x + 2.8}] [expr {$ty - 0.2}] [expr {$pin_x + 3.2}] [expr {$ty + 0.2}] 3 4
    dict lappend taps $net [expr {$pin_x + 3}]
}

# Substrate tie that carries the vss label
tie 10 2 30 3
tag vss m1 10 2 30 3
stack 19.85 2.35 20.15 2.65 1 2
rise vss 20 2.5

# Tracks between their outermost taps
dict for {net xs} $taps {
    set xs [lsort -real $xs]
    set ty [dict get $tracks $net]
    rect m3 [expr {[lindex $xs 0] - 0.6}] [expr {$ty - 0.6}] [expr {[lindex $xs end] + 0.6}] [expr {$ty + 0.6}]
}

# Name the inner nets
# The extraction adds the isolbox between mid and nwell, which Magic can't see
# as a device, and the benches probe the others by their schematic names, so
# each carries a label of its own on its track.
foreach net {mid nwell na nb gate_a gate_b gate_iso gd dt vch} {
    set x [lindex [lsort -real [dict get $taps $net]] 0]
    set ty [dict get $tracks $net]
    tag $net m3 [expr {$x - 0.5}] [expr {$ty - 0.5}] [expr {$x + 0.5}] [expr {$ty + 0.5}]
}

# Write the layout
gds write $out
puts "wrote $out"
quit -noprompt
