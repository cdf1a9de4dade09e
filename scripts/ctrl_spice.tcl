#!/usr/bin/env tclsh
# Gate-level netlist to SPICE

proc fail {message} {
    puts stderr "ctrl_spice: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Split the Verilog into tokens with their line numbers
proc tokenize {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position [expr {$position + 512}]]
        if {[regexp {\A[ \t\r\f]+} $rest match]} {
        } elseif {[regexp {\A\n} $rest match]} {
            incr line
        } elseif {[regexp {\A//[^\n]*} $rest match]} {
        } elseif {[string match "/\\**" $rest] || [string match "(\\**" $rest]} {
            set closing [expr {[string index $rest 0] eq "/" ? "*/" : "*)"}]
            set end [string first $closing $text [expr {$position + 2}]]
            if {$end < 0} {
                fail "line $line: unterminated comment or attribute"
            }
            set match [string range $text $position [expr {$end + 1}]]
            incr line [regexp -all {\n} $match]
        } elseif {[regexp {\A\\[^\s]+} $rest match]} {
            lappend tokens [list name [string range $match 1 end] $line]
        } elseif {[regexp {\A[A-Za-z_][A-Za-z0-9_$]*} $rest match]} {
            lappend tokens [list name $match $line]
        } elseif {[regexp {\A[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+} $rest match]} {
            lappend tokens [list constant $match $line]
        } elseif {[regexp {\A[0-9]+} $rest match]} {
            lappend tokens [list number $match $line]
        } elseif {[regexp {\A[()\[\]{},;.:=#]} $rest match]} {
            lappend tokens [list punct $match $line]
        } else {
            fail "line $line: cannot parse '[lindex [split $rest \n] 0]'"
        }
        incr position [string length $match]
    }
    lappend tokens [list end "" $line]
    return $tokens
}

# Token reader
proc peek {} {
    lindex $::tokens $::cursor 1
}

proc advance {} {
    set token [lindex $::tokens $::cursor]
    if {[lindex $token 0] ne "end"} {
        incr ::cursor
    }
    return $token
}

proc parse_error {message} {
    set token [lindex $::tokens $::cursor]
    set seen [expr {[lindex $token 0] eq "end" ? "the end of the file" : "'[lindex $token 1]'"}]
    fail "line [lindex $token 2]: $message, found $seen"
}

proc expect {value} {
    if {[peek] ne $value} {
        parse_error "expected '$value'"
    }
    advance
}

proc take_name {what} {
    if {[lindex $::tokens $::cursor 0] ne "name"} {
        parse_error "expected $what"
    }
    lindex [advance] 1
}

proc take_number {} {
    if {[lindex $::tokens $::cursor 0] ne "number"} {
        parse_error "expected a number"
    }
    lindex [advance] 1
}

proc take_range {} {
    if {[peek] ne "\["} {
        return {}
    }
    advance
    set high [take_number]
    expect :
    set low [take_number]
    expect \]
    list $high $low
}

# An expression as a list of parts: {net NAME INDEX LINE}, {whole NAME LINE}
# or {constant BITS LINE}, most significant first
proc parse_expression {} {
    set line [lindex $::tokens $::cursor 2]
    if {[peek] eq "\{"} {
        advance
        set parts [parse_expression]
        while {[peek] eq ","} {
            advance
            lappend parts {*}[parse_expression]
        }
        expect \}
        return $parts
    }
    if {[lindex $::tokens $::cursor 0] eq "constant"} {
        return [list [list constant [constant_bits [lindex [advance] 1] $line] $line]]
    }
    set name [take_name "a net"]
    if {[peek] ne "\["} {
        return [list [list whole $name $line]]
    }
    advance
    set high [take_number]
    if {[peek] eq ":"} {
        advance
        set low [take_number]
        expect \]
        set parts {}
        set step [expr {$high >= $low ? -1 : 1}]
        for {set index $high} {$index != $low + $step} {incr index $step} {
            lappend parts [list net $name $index $line]
        }
        return $parts
    }
    expect \]
    list [list net $name $high $line]
}

proc constant_bits {text line} {
    regexp {^([0-9]*)'[sS]?([bBoOdDhH])(.*)$} $text -> width base digits
    set digits [string map {_ ""} $digits]
    if {[regexp {[xXzZ?]} $digits]} {
        fail "line $line: constant $text has unknown bits"
    }
    switch -- [string tolower $base] {
        b {set value [expr {"0b$digits"}]}
        o {set value [expr {"0o$digits"}]}
        d {set value [expr {$digits}]}
        h {set value [expr {"0x$digits"}]}
    }
    if {$width eq ""} {
        set width 32
    }
    set bits {}
    for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
        lappend bits [expr {($value >> $index) & 1}]
    }
    return $bits
}

# Parse the module
proc parse_module {} {
    expect module
    set ::module [take_name "a module name"]
    if {[peek] eq "#"} {
        parse_error "expected the port list, parameters are not supported"
    }
    expect (
    set ::port_order {}
    if {[peek] ne ")"} {
        lappend ::port_order [take_name "a port name"]
        while {[peek] eq ","} {
            advance
            lappend ::port_order [take_name "a port name"]
        }
    }
    expect )
    expect \;

    while {[peek] ne "endmodule"} {
        set keyword [peek]
        switch -- $keyword {
            input - output - inout {
                advance
                if {[peek] eq "wire"} {
                    advance
                }
                declare $keyword [take_range]
            }
            wire {
                advance
                declare wire [take_range]
            }
            assign {
                advance
                while 1 {
                    set left [parse_expression]
                    expect =
                    set right [parse_expression]
                    lappend ::assigns [list $left $right]
                    if {[peek] ne ","} {
                        break
                    }
                    advance
                }
                expect \;
            }
            default {
                parse_instance
            }
        }
    }
    advance
    if {[lindex $::tokens $::cursor 0] ne "end"} {
        parse_error "expected the end of the file after endmodule"
    }
}

proc declare {kind range} {
    while 1 {
        set line [lindex $::tokens $::cursor 2]
        set name [take_name "a net name"]
        if {[dict exists $::ranges $name] && [dict get $::ranges $name] ne $range} {
            fail "line $line: $name is declared with two ranges"
        }
        dict set ::ranges $name $range
        if {$kind ne "wire"} {
            dict set ::directions $name $kind
        }
        if {[peek] ne ","} {
            break
        }
        advance
    }
    expect \;
}

proc parse_instance {} {
    set line [lindex $::tokens $::cursor 2]
    set cell [take_name "a declaration, an assign or a cell"]
    if {[peek] eq "#"} {
        parse_error "expected an instance name, parameters are not supported"
    }
    set instance [take_name "an instance name"]
    expect (
    set connections {}
    if {[peek] ne ")"} {
        while 1 {
            if {[peek] ne "."} {
                parse_error "expected a named connection"
            }
            advance
            set pin [take_name "a pin name"]
            expect (
            set expression {}
            if {[peek] ne ")"} {
                set expression [parse_expression]
            }
            expect )
            if {[dict exists $connections $pin]} {
                fail "line $line: pin $pin of instance $instance is connected twice"
            }
            dict set connections $pin $expression
            if {[peek] ne ","} {
                break
            }
            advance
        }
    }
    expect )
    expect \;
    lappend ::instances [list $cell $instance $connections $line]
}

# Bits of an expression, most significant first
proc bits_of {parts} {
    set bits {}
    foreach part $parts {
        switch -- [lindex $part 0] {
            constant {
                foreach bit [lindex $part 1] {
                    lappend bits [list constant $bit]
                }
            }
            whole {
                lassign $part kind name line
                if {![dict exists $::ranges $name]} {
                    fail "line $line: net $name is not declared"
                }
                set range [dict get $::ranges $name]
                if {$range eq {}} {
                    lappend bits [list net $name]
                } else {
                    lassign $range high low
                    set step [expr {$high >= $low ? -1 : 1}]
                    for {set index $high} {$index != $low + $step} {incr index $step} {
                        lappend bits [list net "$name\[$index\]"]
                    }
                }
            }
            net {
                lassign $part kind name index line
                if {![dict exists $::ranges $name]} {
                    fail "line $line: net $name is not declared"
                }
                set range [dict get $::ranges $name]
                if {$range eq {}} {
                    fail "line $line: net $name has no bit $index"
                }
                lassign $range high low
                if {$index > max($high, $low) || $index < min($high, $low)} {
                    fail "line $line: bit $index is outside $name\[$high:$low\]"
                }
                lappend bits [list net "$name\[$index\]"]
            }
        }
    }
    return $bits
}

proc bit_key {bit} {
    expr {[lindex $bit 0] eq "constant" ? "'[lindex $bit 1]" : [lindex $bit 1]}
}

# Union of nets joined by assigns
proc find {key} {
    while {[dict exists $::parent $key] && [dict get $::parent $key] ne $key} {
        set key [dict get $::parent $key]
    }
    return $key
}

proc join_nets {first second} {
    set first [find $first]
    set second [find $second]
    if {$first ne $second} {
        dict set ::parent $first $second
    }
}

# SPICE names allow letters, digits and underscores only
proc spice_name {name} {
    regsub -all {\[([0-9]+)\]} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# Read the cells' port order and pin directions
proc read_spice_library {path} {
    set text [string map [list "\n+" " "] [slurp $path]]
    set cells {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> cell rest]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set cells $cell $ports
        }
    }
    if {[dict size $cells] == 0} {
        fail "$path holds no .subckt"
    }
    return $cells
}

proc read_liberty {path} {
    set directions {}
    set cell ""
    set pin ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
        } elseif {[regexp {^\s*pg_pin\s*\(} $line]} {
            set pin ""
        } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
            dict set directions $cell $pin $direction
            set pin ""
        }
    }
    if {[dict size $directions] == 0} {
        fail "$path gives no pin directions"
    }
    return $directions
}

# Take the netlist, the output and the cell libraries
# The SPICE library gives each cell's port order and the Liberty each pin's
# direction. Both default to the kit's sg13g2 standard cells.
set spice_library ""
set liberty ""
set positional {}
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments argument]
    if {$argument in {-spice -liberty}} {
        if {[llength $arguments] == 0} {
            fail "$argument needs a file"
        }
        set arguments [lassign $arguments value]
        set [expr {$argument eq "-spice" ? "spice_library" : "liberty"}] $value
    } else {
        lappend positional $argument
    }
}
if {[llength $positional] != 2} {
    fail "usage: tclsh scripts/ctrl_spice.tcl NETLIST.v OUTPUT.spice ?-spice FILE? ?-liberty FILE?"
}
lassign $positional netlist output
foreach {variable default} {spice_library spice/sg13g2_stdcell.spice liberty lib/sg13g2_stdcell_typ_1p20V_25C.lib} {
    if {[set $variable] eq ""} {
        if {![info exists env(PDK_ROOT)]} {
            fail "PDK_ROOT is not set, so give -spice and -liberty"
        }
        set $variable $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/$default
    }
}

set library [read_spice_library $spice_library]
set pin_directions [read_liberty $liberty]

# Parse the netlist
set tokens [tokenize [slurp $netlist]]
set cursor 0
set ranges {}
set directions {}
set assigns {}
set instances {}
parse_module

set parent {}
set drivers {}
set readers {}
set port_bits {}

# Expand the ports, lowest bit first
foreach port $port_order {
    if {![dict exists $directions $port]} {
        fail "port $port has no direction"
    }
    set bits [lreverse [bits_of [list [list whole $port 0]]]]
    set range [dict get $ranges $port]
    if {$range ne {} && [lindex $range 0] < [lindex $range 1]} {
        set bits [lreverse $bits]
    }
    foreach bit $bits {
        set key [bit_key $bit]
        lappend port_bits $key
        dict set parent $key $key
        if {[dict get $directions $port] eq "input"} {
            dict lappend drivers $key "input port $key"
        }
    }
}

# Join assigned nets
foreach assign $assigns {
    lassign $assign left right
    set left_bits [bits_of $left]
    set right_bits [bits_of $right]
    if {[llength $left_bits] != [llength $right_bits]} {
        fail "an assign joins [llength $left_bits] bits to [llength $right_bits]"
    }
    foreach left_bit $left_bits right_bit $right_bits {
        if {[lindex $left_bit 0] eq "constant"} {
            fail "an assign drives a constant"
        }
        join_nets [bit_key $left_bit] [bit_key $right_bit]
    }
}

# Check every cell against the libraries
set rows {}
foreach entry $instances {
    lassign $entry cell instance connections line
    if {![dict exists $library $cell]} {
        fail "line $line: cell $cell of instance $instance is not in $spice_library"
    }
    set ports [dict get $library $cell]
    dict for {pin expression} $connections {
        if {$pin ni $ports} {
            fail "line $line: cell $cell has no pin $pin (instance $instance)"
        }
        if {$pin in {VDD VSS}} {
            fail "line $line: power pin $pin of instance $instance is connected in the netlist"
        }
    }
    set nodes {}
    foreach pin $ports {
        if {$pin eq "VDD" || $pin eq "VSS"} {
            lappend nodes [list power $pin]
            continue
        }
        if {![dict exists $pin_directions $cell $pin]} {
            fail "line $line: $liberty gives no direction for pin $pin of $cell"
        }
        set direction [dict get $pin_directions $cell $pin]
        set expression [expr {[dict exists $connections $pin] ? [dict get $connections $pin] : {}}]
        set bits [bits_of $expression]
        if {[llength $bits] == 0} {
            if {$direction ne "output"} {
                fail "line $line: input $pin of instance $instance ($cell) is unconnected"
            }
            lappend nodes [list open "nc_${instance}_$pin"]
            continue
        }
        if {[llength $bits] != 1} {
            fail "line $line: pin $pin of instance $instance gets [llength $bits] bits"
        }
        set key [bit_key [lindex $bits 0]]
        if {![dict exists $parent $key]} {
            dict set parent $key $key
        }
        if {$direction eq "output"} {
            if {[string match '* $key]} {
                fail "line $line: output $pin of instance $instance drives a constant"
            }
            dict lappend drivers $key "$instance.$pin"
        } else {
            lappend readers [list $key "input $pin of instance $instance" $line]
        }
        lappend nodes [list net $key]
    }
    lappend rows [list $instance $cell $nodes]
}

# Gather the nets joined by assigns
set classes {}
dict for {key unused} $parent {
    dict lappend classes [find $key] $key
}
set class_drivers {}
dict for {key sources} $drivers {
    dict lappend class_drivers [find $key] {*}$sources
}

# Name each net: a constant, a port, or the net's plainest name
set node_of {}
set sources_of {}
foreach root [dict keys $classes] {
    set members [dict get $classes $root]
    set constants [lsearch -all -inline -glob $members '*]
    set ports [lmap member $members {expr {$member in $port_bits ? $member : [continue]}}]
    if {[llength $constants] > 1} {
        fail "constants 0 and 1 are joined by an assign"
    }
    if {[llength $constants] == 1 && [llength $ports] > 0} {
        fail "port [lindex $ports 0] is tied to a constant, which needs a tie cell"
    }
    if {[llength $ports] > 1} {
        fail "ports [join $ports { and }] are one net, which a subcircuit cannot express"
    }
    if {[llength $constants] == 1} {
        set name [expr {$constants eq "'1" ? "vcc" : "vss"}]
    } elseif {[llength $ports] == 1} {
        set name [spice_name [lindex $ports 0]]
    } else {
        set named [lsort [lsearch -all -inline -regexp -not $members {^_[0-9]+_$}]]
        set name [spice_name [lindex [expr {[llength $named] ? $named : [lsort $members]}] 0]]
        if {[string tolower $name] in {vcc vss 0}} {
            fail "net [lindex $members 0] would be named $name, a supply"
        }
    }
    set sources [expr {[dict exists $class_drivers $root] ? [dict get $class_drivers $root] : {}}]
    if {[llength $constants] == 1} {
        lappend sources constant
    }
    if {[llength $sources] > 1} {
        fail "net $name has [llength $sources] drivers: [join $sources {, }]"
    }
    dict set sources_of $root [llength $sources]
    foreach member $members {
        dict set node_of $member $name
    }
}

# Every input and every output port needs a driver
foreach reader $readers {
    lassign $reader key what line
    if {![dict get $sources_of [find $key]]} {
        fail "line $line: net $key at $what has no driver"
    }
}
foreach key $port_bits {
    if {![dict get $sources_of [find $key]]} {
        fail "output port $key has no driver"
    }
}

# Refuse names that SPICE would merge, because ngspice ignores case
set taken {}
foreach root [dict keys $classes] {
    set name [dict get $node_of $root]
    set lower [string tolower $name]
    if {$lower in {vcc vss}} {
        continue
    }
    if {[dict exists $taken $lower]} {
        fail "nets [dict get $taken $lower] and $root fall on one SPICE node $name"
    }
    dict set taken $lower $root
}
set instance_names {}
foreach row $rows {
    lassign $row instance cell nodes
    set lower [string tolower X[spice_name $instance]]
    if {[dict exists $instance_names $lower]} {
        fail "instances [dict get $instance_names $lower] and $instance get one SPICE name"
    }
    dict set instance_names $lower $instance
    foreach node $nodes {
        if {[lindex $node 0] eq "open"} {
            set lower [string tolower [spice_name [lindex $node 1]]]
            if {[dict exists $taken $lower]} {
                fail "the node of open pin [lindex $node 1] is taken by net [dict get $taken $lower]"
            }
            dict set taken $lower [lindex $node 1]
        }
    }
}

# Write the subcircuit
set script [file join [file tail [file dirname [file normalize [info script]]]] [file tail [info script]]]
set port_nodes [lmap key $port_bits {dict get $node_of $key}]
set text "* $module gate-level netlist\n"
append text "* Generated by $script from $netlist. Do not edit.\n"
set renamed [lmap key $port_bits {expr {[spice_name $key] ne $key ? "$key is [spice_name $key]" : [continue]}}]
if {[llength $renamed]} {
    append text "* Port bits are named NAME_INDEX: [join $renamed {, }].\n"
}
append text "\n.subckt $module [join $port_nodes] vcc vss\n"
foreach row $rows {
    lassign $row instance cell nodes
    set line "X[spice_name $instance]"
    foreach node $nodes {
        lassign $node kind value
        switch -- $kind {
            power {append line [expr {$value eq "VDD" ? " vcc" : " vss"}]}
            open {append line " [spice_name $value]"}
            net {append line " [dict get $node_of $value]"}
        }
    }
    append text "$line $cell\n"
}
append text ".ends $module\n"

file mkdir [file dirname $output]
set handle [open $output w]
puts -nonewline $handle $text
close $handle
puts "ctrl_spice: wrote $output, [llength $rows] cells, [llength $port_nodes] ports"
