# lna_mode extraction

# Magic extracts the drawn devices and the wiring capacitance, but it sees no
# device in the isolbox under the switches. The isolbox is added here between
# the labelled nets mid and nwell, as the schematic places it (XDwell).

crashbackups stop
drc off
set gds [file normalize $::env(LAYOUT_IN)]
set out [file normalize $::env(NETLIST_OUT)]
set folder [file dirname $out]
file mkdir $folder
cd $folder

# Flatten the drawn block
gds readonly true
gds read $gds
load lna_mode
select top cell
flatten lna_mode_flat
load lna_mode_flat
select top cell

# Extract devices and capacitance
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o lna_mode_magic.spice

# Read Magic's netlist, joining continuation lines
set handle [open lna_mode_magic.spice]
set text [string map {"\n+" ""} [read $handle]]
close $handle
set lines [split $text "\n"]
set header [lsearch -inline -regexp $lines {^\.subckt lna_mode_flat }]
if {$header eq ""} {
    puts stderr "error: no .subckt lna_mode_flat in lna_mode_magic.spice"
    quit -noprompt
}
foreach net {mid nwell na nb gate_a gate_b gate_iso gd dt vch} {
    if {![regexp "\[ \]$net\[ \]" $text]} {
        puts stderr "error: the net $net has no label in the extraction"
        quit -noprompt
    }
}

# Merge parallel fingers
# Magic writes each finger of a MOS as a device of its own. Fingers that share
# gate, bulk and the two diffusion nets become one device with ng, as the
# schematic draws them, so that ngspice evaluates the model once per device.
proc value {text} {
    if {![regexp {^([0-9.eE+-]+)([pnuf]?)$} $text -> number unit]} {
        error "unread value $text"
    }
    return [expr {$number * [dict get {p 1e-12 n 1e-9 u 1e-6 f 1e-15 {} 1} $unit]}]
}
set devices [dict create]
set kept {}
foreach line $lines {
    if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos)\s+(.*)$} $line -> drain gate source bulk model rest]} {
        if {[regexp {^[XCRD]} $line]} {
            lappend kept $line
        }
        continue
    }
    set sizes [dict create ng 1]
    foreach pair $rest {
        lassign [split $pair =] key text
        if {$key ne "pre_layout"} {
            dict set sizes $key [value $text]
        }
    }
    set ends [lsort [list $drain $source]]
    set key [list $model $gate $bulk {*}$ends [dict get $sizes l]]
    if {![dict exists $devices $key]} {
        dict set devices $key [dict create drain $drain source $source w 0 ng 0 ad 0 as 0 pd 0 ps 0]
    }
    if {$drain ne [dict get $devices $key drain]} {
        set sizes [dict merge $sizes [dict create ad [dict get $sizes as] as [dict get $sizes ad] \
            pd [dict get $sizes ps] ps [dict get $sizes pd]]]
    }
    foreach name {w ng ad as pd ps} {
        dict set devices $key $name [expr {[dict get $devices $key $name] + [dict get $sizes $name]}]
    }
}
set count 0
foreach key [dict keys $devices] {
    lassign $key model gate bulk
    set device [dict get $devices $key]
    lappend kept [format "XM%d %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
        $count [dict get $device drain] $gate [dict get $device source] $bulk $model \
        [expr {[dict get $device w] * 1e6}] [expr {[lindex $key end] * 1e6}] [expr {round([dict get $device ng])}] \
        [expr {[dict get $device ad] * 1e12}] [expr {[dict get $device as] * 1e12}] \
        [expr {[dict get $device pd] * 1e6}] [expr {[dict get $device ps] * 1e6}]]
    incr count
}
set lines $kept

# Find the nets that touch a device or a port
set ports [lrange $header 2 end]
foreach net {mid nwell na nb gate_a gate_b gate_iso gd dt vch} {
    set ports [lsearch -all -inline -exact -not $ports $net]
}
set tied [dict create vss 1 mid 1 nwell 1]
foreach port $ports {
    dict set tied $port 1
}
foreach line $lines {
    if {[regexp {^X} $line]} {
        foreach word [lrange $line 1 end-1] {
            if {![string match *=* $word]} {
                dict set tied $word 1
            }
        }
    }
}

# Read the wiring capacitance by pairs of nets
set pairs [dict create]
foreach line $lines {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second text]} {
        continue
    }
    if {$first ne $second} {
        set pair [lsort [list $first $second]]
        dict set pairs $pair [expr {[value $text] + ([dict exists $pairs $pair] ? [dict get $pairs $pair] : 0)}]
    }
}

# Eliminate floating metal
# Magic leaves pieces of metal in the resistor bank that only couple to other
# nets. ngspice needs a DC path from each, and a 1e15 ohm tie slows every
# transient about threefold, so each piece is removed by the star-mesh
# transform, which keeps the capacitance between the remaining nets exact.
set floating {}
dict for {pair farads} $pairs {
    foreach node $pair {
        if {![dict exists $tied $node] && $node ni $floating} {
            lappend floating $node
        }
    }
}
foreach node [lsort $floating] {
    set star [dict create]
    dict for {pair farads} $pairs {
        set at [lsearch -exact $pair $node]
        if {$at >= 0} {
            dict incr star [lindex $pair [expr {1 - $at}]] 0
            dict set star [lindex $pair [expr {1 - $at}]] [expr {[dict get $star [lindex $pair [expr {1 - $at}]]] + $farads}]
            dict unset pairs $pair
        }
    }
    set total [tcl::mathop::+ 0 {*}[dict values $star]]
    set ends [dict keys $star]
    for {set i 0} {$i < [llength $ends]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $ends]} {incr j} {
            set pair [lsort [list [lindex $ends $i] [lindex $ends $j]]]
            set added [expr {[dict get $star [lindex $ends $i]] * [dict get $star [lindex $ends $j]] / $total}]
            dict set pairs $pair [expr {$added + ([dict exists $pairs $pair] ? [dict get $pairs $pair] : 0)}]
        }
    }
}

# Write the netlist with the isolbox
# The transform fills in many pairs under 10 aF, which are left out.
set handle [open $out w]
puts $handle "* lna_mode, extracted by Magic from $gds; scripts/extract_mode.tcl merges the fingers,"
puts $handle "* removes [llength $floating] floating pieces of metal and adds the isolbox XDwell"
puts $handle ".subckt lna_mode $ports"
foreach line $lines {
    if {[regexp {^[XRD]} $line]} {
        puts $handle $line
    }
}
set count 0
foreach pair [lsort [dict keys $pairs]] {
    set farads [dict get $pairs $pair]
    if {$farads >= 1e-17} {
        puts $handle [format "Cw%d %s %s %.6gf" $count {*}$pair [expr {$farads * 1e15}]]
        incr count
    }
}
puts $handle "XDwell mid nwell vss isolbox l=30u w=30u"
puts $handle ".ends lna_mode"
close $handle
puts "wrote $out with $count capacitors"
quit -noprompt
