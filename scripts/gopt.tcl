# Q1 noise-parameter sweep

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root benches gopt.sp]
set build [file join $root build gopt]

# Each point is a count of Nx=10 instances and the side of a square cap_cmim
# from base to emitter (0 for none). The last point is Q1 as built, with Cex.
set points {{1 0} {2 0} {3 0} {4 0} {5 0} {6 0} {6 8.2}}
set corners {
    tt       {hbt_typ cap_typ 27 1.0}
    slow_hot {hbt_wcs cap_wcs 85 0.9}
}
set iset 2.5e-3
set frequency 5.25e9
set z0 50.0
set timeout 300
set keys {vbias ic vbe vce freq nf nfmin rn gamma_re gamma_im}

# Stop on the first failure
proc fail {message} {
    puts stderr "gopt: FAIL: $message"
    exit 1
}

# Check the tools and the kit
foreach tool {ngspice timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set library [file join $kit models cornerHBT.lib]
set cap_library [file join $kit models cornerCAP.lib]
set osdi {}
foreach name {psp103 psp103_nqs r3_cmc mosvar} {
    lappend osdi [file join $kit osdi $name.osdi]
}
foreach path [list $deck $library $cap_library {*}$osdi] {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
}

# Write a text file
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write one point's corner and instances
proc point_include {library section cap_library cap_section temperature vce count cex} {
    set text "* Q1 as $count instances of npn13G2, Nx=10 each\n"
    append text ".lib $library $section\n"
    if {$cex > 0} {
        append text "* Cex from base to emitter, as in lna_stage1\n"
        append text ".lib $cap_library $cap_section\n"
        append text "XCex b e cap_cmim w=${cex}e-6 l=${cex}e-6 m=1\n"
    }
    append text ".temp $temperature\n"
    append text ".param vce=$vce\n"
    for {set index 1} {$index <= $count} {incr index} {
        append text "XQ1_$index c b e 0 npn13G2 Nx=10\n"
    }
    # Start every thermal node at zero rise. Without it, the first Newton
    # step away from tnom hands the VBIC temperature limiter a NaN.
    set nodes {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend nodes "v(xq1_$index.t)=0"
    }
    append text ".nodeset [join $nodes]\n"
    return $text
}

# Pad one table line
proc table_line {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format "%-*s" $width $cell]
    }
    return [string trimright [join $parts "  "]]
}

# Read the figures strictly
proc parse_log {log keys} {
    set bad {(?i)\merror\M|\mnan\M|\minf\M|no such|not available|invalid|singular|too small|abort}
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp $bad $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {![string match gopt_value* $line]} {
            continue
        }
        if {![regexp {^gopt_value (\w+) (\S+)\s*$} $line -> key value]} {
            error "garbled line: $line"
        }
        if {$key ni $keys} {
            error "unknown figure $key"
        }
        if {[dict exists $values $key]} {
            error "figure $key printed twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "figure $key is not a number: $value"
        }
        dict set values $key [expr {double($value)}]
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "figure $key is missing"
        }
    }
    return $values
}

# Prepare the build folder
file delete -force [file join $build run]
file mkdir [file join $build run]
set spiceinit "set num_threads=1\n"
foreach path $osdi {
    append spiceinit "osdi '$path'\n"
}

set rows {}
set started [clock milliseconds]
foreach {corner setting} $corners {
    lassign $setting section cap_section temperature target
    foreach point $points {
        lassign $point count cex
        set emitters [expr {10 * $count}]
        set label "$corner, $count x Nx=10 ($emitters emitters)"
        set cex_text [expr {$cex > 0 ? "$cex um" : "none"}]
        if {$cex > 0} {
            append label ", Cex $cex um"
        }
        puts "gopt: running $label"
        flush stdout

        # Run one point in its own folder
        set folder [file join $build run ${corner}_k${count}_c$cex]
        file mkdir $folder
        write_file [file join $folder .spiceinit] $spiceinit
        write_file [file join $folder gopt_point.inc] \
            [point_include $library $section $cap_library $cap_section $temperature $target $count $cex]
        set here [pwd]
        cd $folder
        set status [catch {
            exec timeout $timeout ngspice -b $deck 2>@1
        } log options]
        cd $here
        write_file [file join $folder ngspice.log] $log
        if {$status} {
            set code [lindex [dict get $options -errorcode] end]
            if {$code eq "124"} {
                fail "$label: ngspice timed out after $timeout s"
            }
            fail "$label: ngspice failed ($code), see $folder/ngspice.log"
        }
        if {[catch {parse_log $log $keys} values]} {
            fail "$label: $values, see $folder/ngspice.log"
        }

        # Check the bias and the analysis
        foreach key $keys {
            set $key [dict get $values $key]
        }
        if {abs($ic / $iset - 1.0) > 1e-3} {
            fail "$label: collector current [format %.4f [expr {$ic * 1e3}]] mA is not 2.5 mA"
        }
        if {abs($vce - $target) > 1e-3} {
            fail "$label: vce is $vce V, not $target V"
        }
        if {abs($freq / $frequency - 1.0) > 1e-9} {
            fail "$label: analysis ran at $freq Hz"
        }
        set magnitude [expr {hypot($gamma_re, $gamma_im)}]
        if {$magnitude >= 1.0 || $rn <= 0.0 || $nf < $nfmin} {
            fail "$label: implausible noise parameters (|Gamma_opt| $magnitude, Rn $rn, NF $nf, NFmin $nfmin)"
        }

        # Turn Gamma_opt into Zopt
        set re [expr {1.0 - $gamma_re}]
        set im [expr {-$gamma_im}]
        set denominator [expr {$re * $re + $im * $im}]
        set ropt [expr {$z0 * ((1.0 + $gamma_re) * $re + $gamma_im * $im) / $denominator}]
        set xopt [expr {$z0 * ($gamma_im * $re - (1.0 + $gamma_re) * $im) / $denominator}]
        set angle [expr {atan2($gamma_im, $gamma_re) * 180.0 / acos(-1.0)}]

        lappend rows [list $corner $emitters $cex_text \
            [format %.4f [expr {$ic * 1e3}]] \
            [format %.1f $ropt] [format %.1f $xopt] \
            [format %.3f $magnitude] [format %.1f $angle] \
            [format %.3f $nfmin] [format %.2f $rn] [format %.3f $nf]]
        puts [format "gopt: done    %s, IC %.4f mA, VBE %.4f V, Zopt %.1f%+.1fj ohm, NFmin %.3f dB" \
            $label [expr {$ic * 1e3}] $vbe $ropt $xopt $nfmin]
        flush stdout
    }
}

# Size the table columns
set header {Corner Emitters {Cex side} {IC (mA)} {Ropt (ohm)} {Xopt (ohm)} {Gamma_opt mag} \
    {Gamma_opt angle (deg)} {NFmin (dB)} {Rn (ohm)} {NF at 50 ohm (dB)}}
set widths [lmap title $header {string length $title}]
foreach row $rows {
    set index 0
    foreach cell $row {
        if {[string length $cell] > [lindex $widths $index]} {
            lset widths $index [string length $cell]
        }
        incr index
    }
}

# Write the table
set rule [table_line [lmap width $widths {string repeat = $width}] $widths]
set table "$rule\n[table_line $header $widths]\n$rule\n"
foreach row $rows {
    append table "[table_line $row $widths]\n"
}
append table "$rule\n"

write_file [file join $build gopt.rst] $table
puts ""
puts -nonewline $table
puts [format "gopt: %d points in %.1f s, table in %s" [llength $rows] \
    [expr {([clock milliseconds] - $started) / 1000.0}] [file join $build gopt.rst]]
