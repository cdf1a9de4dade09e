# Bypass path sweep

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lnameas
cd $root

set out build/sweep
set corner slow_hot
set widths {80 100 120}
set inputs {30 40 55}
set outputs {30 40 55 70}
set detunes {14 18 22}

# Write a copy of lna_mode with one set of sizes
# Each device is found by its instance name, so a renamed one stops the sweep.
proc write_variant {source target width input output detune} {
    set text [lnameas::slurp $source]
    foreach {name pattern value} [list \
        XSa {w=[0-9.e-]+u?} "w=${width}u" \
        XSb {w=[0-9.e-]+u?} "w=${width}u" \
        XCin {w=[0-9.e-]+ l=[0-9.e-]+} "w=${input}e-6 l=${input}e-6" \
        XCout {w=[0-9.e-]+ l=[0-9.e-]+} "w=${output}e-6 l=${output}e-6" \
        XCdt {w=[0-9.e-]+ l=[0-9.e-]+} "w=${detune}e-6 l=${detune}e-6"] {
        set lines [split $text \n]
        set index [lsearch -regexp $lines "^$name "]
        if {$index < 0} {
            lnameas::fail "$source has no instance $name"
        }
        set line [lindex $lines $index]
        if {![regsub $pattern $line $value line]} {
            lnameas::fail "$name in $source has no size to replace"
        }
        set text [join [lreplace $lines $index $index $line] \n]
    }
    lnameas::write_file $target $text
}

# Write a configuration that simulates the copy in place of lna_mode
proc write_config {path netlist} {
    lnameas::write_file $path [string cat \
        "include = \"signoff/lna.limits.toml\"\n\n" \
        "\[library\]\n" \
        "cells = \[\"lna_core\", \"lna_mode\"\]\n" \
        "layout = \"build/gds/{cell}.gds\"\n" \
        "schematic = \"build/xschem/{cell}.spice\"\n\n" \
        "\[\[cell\]\]\n" \
        "name = \"lna_mode\"\n" \
        "layout = \"\"\n" \
        "schematic = \"$netlist\"\n\n" \
        "\[\[bench\]\]\n" \
        "name = \"bypass\"\n" \
        "deck = \"benches/bypass.sp\"\n" \
        "post = \"tclsh benches/post/bypass.tcl -start 5.15e9 -stop 5.35e9 -points 21\"\n"]
}

# Run every point at the corner
if {[catch {
    file mkdir $out
    set results {}
    foreach width $widths {
        foreach input $inputs {
            foreach output $outputs {
                foreach detune $detunes {
                    set name w${width}_in${input}_out${output}_dt${detune}
                    set folder [file join $out $name]
                    file mkdir $folder
                    write_variant build/xschem/lna_mode.spice [file join $folder lna_mode.spice] \
                        $width $input $output $detune
                    write_config [file join $folder sweep.toml] [file join $folder lna_mode.spice]
                    set command [list signoff sim [file join $folder sweep.toml] bypass \
                        --corner $corner --samples 0 --out [file join $folder run]]
                    if {[catch {exec {*}$command 2>@1} text]} {
                        lnameas::fail "signoff sim failed for $name:\n$text"
                    }
                    set figures [dict get [lnameas::sim_figures $text bypass] $corner]
                    set row [list $width $input $output $detune \
                        [dict get $figures s21_min_db] [dict get $figures s11_max_db] \
                        [dict get $figures step_db]]
                    puts [format "bypass_sweep: W %3d um  Cin %2d um  Cout %2d um  Cdt %2d um  S21 min %7.3f dB  S11 max %7.2f dB  step %6.2f dB" {*}$row]
                    flush stdout
                    lappend results $row
                }
            }
        }
    }
} message]} {
    puts stderr "bypass_sweep: $message"
    exit 1
}

# Keep the table for the design notes
set channel [open [file join $out sweep.txt] w]
puts $channel "# W_um Cin_um Cout_um Cdt_um s21_min_db s11_max_db step_db at $corner"
foreach row $results {
    puts $channel [join $row " "]
}
close $channel
puts "bypass_sweep: [llength $results] points in [file join $out sweep.txt]"
