# LNA command benches

proc lnameas::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run the bench through signoff"
    }
    return $::env($name)
}

# Read a file whole
proc lnameas::slurp {path} {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc lnameas::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write the coils and the lna wrapper without the schematic core
# The extracted core of the run stands in for lna_core.spice.
proc lnameas::wrapper_text {path} {
    set text ""
    set dropped 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> name]} {
            if {[file tail $name] eq "lna_core.spice"} {
                set dropped 1
                continue
            }
            append text "* $name\n" [slurp [file join [file dirname $path] $name]] \n
            continue
        }
        append text $line \n
    }
    if {!$dropped} {
        fail "$path does not include lna_core.spice, so the core would not be replaced"
    }
    return $text
}

# Turn a bench deck into a run deck at this corner
# The header's models, temperature and vdd replace the deck's own.
proc lnameas::write_deck {template wrapper target replacements} {
    set lines [split [slurp $template] \n]
    set title [lindex $lines 0]
    set body ""
    set included 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\.\./spice/lna\.spice\s*$} $line]} {
            append body ".include [environment SIGNOFF_HEADER]\n.include [environment SIGNOFF_NETLIST]\n"
            append body [wrapper_text $wrapper]
            set included 1
            continue
        }
        if {[regexp {^\.param\s+vdd\s*=} $line]} {
            continue
        }
        append body $line \n
    }
    if {!$included} {
        fail "$template does not include ../spice/lna.spice"
    }
    foreach {pattern value} $replacements {
        if {[regsub -all -line $pattern $body $value body] != 1} {
            fail "$template holds no single line matching $pattern"
        }
    }
    write_file $target "$title\n$body"
}

# Run one deck and refuse any error in its log
proc lnameas::run_spice {folder name} {
    set log [file join $folder $name.log]
    puts "running ngspice on $name.sp"
    flush stdout
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $name.sp >& $log} message]} {
        fail "ngspice failed on $name.sp: $message; see $log"
    }
    set found [spice_error [slurp $log]]
    if {$found ne ""} {
        fail "ngspice reported '$found' on $name.sp; see $log"
    }
}

# First line of an ngspice log that makes its results worthless, or nothing
proc lnameas::spice_error {text} {
    set pattern {(?n)^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|^\s*Undefined parameter|Too (few|many) parameters}
    if {[regexp -- $pattern $text found]} {
        return [string trim $found]
    }
    return ""
}

# Read the lines "BENCH CORNER: name=value, ..." that signoff sim prints into a
# dictionary keyed by what stands between the bench and the colon (a corner,
# or a corner and a supply such as "fast_cold vdd=1.32"), each a dictionary of
# figures. Any other line that starts with the bench's name is an error, so no
# figure is lost unseen.
proc lnameas::sim_figures {text bench} {
    if {![regexp {^[a-z][a-z0-9_]*$} $bench]} {
        fail "'$bench' is not a bench name"
    }
    set corners [dict create]
    foreach line [split $text \n] {
        if {![string match "$bench *" $line]} {
            continue
        }
        if {![regexp "^$bench (\[^:\]+): (.+)\$" $line -> corner items]} {
            fail "unparsed line: $line"
        }
        if {[dict exists $corners $corner]} {
            fail "corner $corner is printed twice"
        }
        set values [dict create]
        foreach item [split $items ,] {
            set item [string trim $item]
            if {![regexp {^([a-z][a-z0-9_]*)=(\S+)$} $item -> name value] || ![is_number $value]} {
                fail "unparsed figure '$item' in: $line"
            }
            dict set values $name [number $value]
        }
        dict set corners $corner $values
    }
    if {![dict size $corners]} {
        fail "no line of bench $bench was printed"
    }
    return $corners
}

# Hold figures to bounds. Each bound is {name min max corners}, with an empty
# min or max for none and * for every expected corner. Every corner a bound
# names must print its figure. The result is a list of {corner name value bound met}.
proc lnameas::hold {corners expected bounds} {
    set rows {}
    foreach bound $bounds {
        lassign $bound name low high only
        foreach corner [expr {$only eq "*" ? $expected : $only}] {
            if {![dict exists $corners $corner]} {
                fail "corner $corner was not printed"
            }
            if {![dict exists $corners $corner $name]} {
                fail "corner $corner printed no figure $name"
            }
            set value [dict get $corners $corner $name]
            set met 1
            set text {}
            if {$low ne ""} {
                lappend text "at least $low"
                if {!($value >= $low)} {set met 0}
            }
            if {$high ne ""} {
                lappend text "at most $high"
                if {!($value <= $high)} {set met 0}
            }
            lappend rows [list $corner $name $value [join $text { and }] $met]
        }
    }
    return $rows
}
