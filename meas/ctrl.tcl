# Sequencer and flow reductions

# Read an integer parameter's default from the RTL
proc lnameas::rtl_parameter {path name} {
    set found [regexp -all -inline -line "^\\s*parameter\\s+int\\s+$name\\s*=\\s*(\\S+?)\\s*,?\\s*\$" [slurp $path]]
    if {[llength $found] != 2} {
        fail "$path does not give parameter $name exactly once"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        fail "parameter $name in $path is '$value', not a whole number"
    }
    scan $value %d value
    return $value
}

# Take a figure printed once as "name = value"
proc lnameas::printed_value {text name} {
    set lines [regexp -all -inline -line "^$name =.*\$" $text]
    if {[llength $lines] == 0} {
        fail "the output prints no $name"
    }
    if {[llength $lines] > 1} {
        fail "the output prints $name [llength $lines] times"
    }
    set line [lindex $lines 0]
    set value [number [string trim [string range $line [string length "$name ="] end]]]
    if {$value eq ""} {
        fail "cannot read '$line'"
    }
    return $value
}

proc lnameas::printed_count {text name} {
    set value [printed_value $text $name]
    if {![regexp -line "^$name = (\\d+)\\s*\$" $text -> digits]} {
        fail "$name is '$value', not a count"
    }
    scan $digits %d count
    return $count
}

# Count the errors that Icarus prints for $error and $fatal
proc lnameas::error_lines {text} {
    regexp -all -line {^(?:ERROR|FATAL):} $text
}

# Compile and run one Icarus top, and return what it printed
proc lnameas::run_icarus {folder name sources flags} {
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete $program
    puts "compiling $name"
    flush stdout
    if {[catch {exec iverilog -g2012 {*}$flags -o $program {*}$sources >& [file join $folder $name.compile.log]}]} {
        fail "iverilog failed on $name; see [file join $folder $name.compile.log]"
    }
    puts "running $name"
    flush stdout
    if {[catch {exec vvp -n $program >& $log}]} {
        fail "vvp failed on $name; see $log"
    }
    slurp $log
}

# Worst slack of each check and corner from OpenSTA
# The text holds sections such as "== setup slow", each followed by a
# slack_only report of report_checks, and "== end" closes the last. A section's worst is its lowest group,
# so recovery counts with setup and removal with hold.
proc lnameas::worst_slacks {text checks corners} {
    set slacks [dict create]
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "== end"} {
            set section ""
        } elseif {[regexp {^== (\S+) (\S+)$} $line -> check corner]} {
            set section [list $check $corner]
            if {[dict exists $slacks $section]} {
                fail "line $number: a second section $check $corner"
            }
            dict set slacks $section {}
        } elseif {$section eq ""} {
            continue
        } elseif {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        } elseif {[regexp {^(\S+)\s+(\S+)$} $line -> group value] && [number $value] ne ""} {
            dict lappend slacks $section [number $value]
        } else {
            fail "line $number: cannot read '$line' in the $section section"
        }
    }
    set worst [dict create]
    foreach check $checks {
        foreach corner $corners {
            set section [list $check $corner]
            if {![dict exists $slacks $section]} {
                fail "no $check section for corner $corner"
            }
            if {![llength [dict get $slacks $section]]} {
                fail "the $check section for corner $corner holds no slack"
            }
            dict set worst $check $corner [lowest [dict get $slacks $section]]
        }
    }
    return $worst
}

# Violations left by the detailed router
# The log's last count must agree with the report, which lists one
# "violation type" for each.
proc lnameas::route_violations {log report} {
    set text [slurp $log]
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $text]
    if {![llength $counts]} {
        fail "$log gives no count of violations"
    }
    if {![regexp -line {Complete detail routing} $text]} {
        fail "$log does not show detailed routing completed"
    }
    set logged [lindex $counts end]
    if {![file isfile $report]} {
        fail "$report does not exist"
    }
    set listed [llength [regexp -all -inline -line {violation type:} [slurp $report]]]
    if {$listed != $logged} {
        fail "$report lists $listed violations, the log counts $logged"
    }
    return $logged
}
