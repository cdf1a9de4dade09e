#!/usr/bin/env tclsh
# lna_mode isolbox check

# signoff's netlist reader refuses the isolbox, so lna_mode's LVS can't run
# there. This check reads the kit's KLayout extraction of the drawn block and
# holds its one isolbox to the schematic's XDwell: 30 x 30 um, the isolated
# p-well on mid and the bulk on vss. The devices that Magic extracts are
# matched to the schematic by signoff, on build/pex/lna_mode.spice.

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval isolbox {}

# Isolbox lines of a KLayout netlist: {name isosub nwell bulk area perimeter}
proc isolbox::devices {text} {
    set found {}
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        if {![regexp -nocase {^\s*D\S*\s} $line] || ![regexp -nocase {\sisolbox\s} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*(D\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+isolbox\s+a=([0-9.eE+-]+)p\s+p=([0-9.eE+-]+)u\s*$} \
                  $line -> name isosub nwell bulk area perimeter]} {
            error "unread isolbox line: $line"
        }
        lappend found [list $name $isosub $nwell $bulk $area $perimeter]
    }
    return $found
}

# Differences from the schematic's one XDwell
proc isolbox::differences {found side} {
    if {[llength $found] != 1} {
        return [list "[llength $found] isolbox devices, the schematic has 1"]
    }
    lassign [lindex $found 0] name isosub nwell bulk area perimeter
    set lines {}
    if {abs($area - $side * $side) > 0.01 || abs($perimeter - 4 * $side) > 0.01} {
        lappend lines "$name is $area um2 and $perimeter um around, the schematic's is $side x $side um"
    }
    if {"mid" ni [split $isosub |]} {
        lappend lines "$name has its isolated p-well on $isosub, not on mid"
    }
    if {"vss" ni [split $bulk |]} {
        lappend lines "$name has its bulk on $bulk, not on vss"
    }
    return $lines
}

if {[info script] ne $argv0} {
    return
}

proc stop {message} {
    puts stderr "isolbox_check: $message"
    exit 1
}

# Read the options
if {[llength $argv] != 2} {
    stop "usage: isolbox_check.tcl GDS WORK"
}
lassign $argv gds work
if {![file exists $gds]} {
    stop "no layout $gds"
}
file mkdir $work
set netlist [file join $work lna_mode.cir]
file delete -force $netlist

# Extract with the kit's deck
set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs sg13g2.lvs]
puts "extracting [file tail $gds] with the kit's KLayout deck"
if {[catch {exec klayout -b -r $deck -rd input=[file normalize $gds] -rd topcell=lna_mode \
                -rd target_netlist=[file normalize $netlist] -rd report=[file normalize [file join $work lna_mode.lvsdb]] \
                -rd log=[file normalize [file join $work deck.log]] -rd run_mode=flat -rd net_only=true \
                -rd no_simplify=true >& [file join $work klayout.log]} problem]} {
    stop "the kit's deck failed: $problem (see [file join $work klayout.log])"
}
if {![file exists $netlist]} {
    stop "the kit's deck wrote no netlist (see [file join $work klayout.log])"
}

# Hold the isolbox to the schematic's
set handle [open $netlist]
set text [read $handle]
close $handle
if {[catch {isolbox::devices $text} found]} {
    stop $found
}
set lines [isolbox::differences $found 30]
foreach line $lines {
    puts "isolbox_check: $line"
}
if {[llength $lines]} {
    exit 1
}
puts "isolbox_check: one isolbox of 30 x 30 um, p-well on mid, bulk on vss"
