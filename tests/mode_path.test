# Bypass path bench tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lnameas

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lnameas-mode-path-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $channel
}

# Run the post script as the sign-off tool does, and return its exit status,
# its figures and its stderr
proc run_post {folder} {
    global root scratch
    set command [list env -u SIGNOFF_DIR [info nameofexecutable] [file join $root benches post mode_path.tcl] \
        $folder -start 5.15e9 -stop 5.35e9 -points 21]
    set status 0
    if {[catch {exec {*}$command 2> [file join $scratch stderr]} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open [file join $scratch stderr]]
    set errors [read $channel]
    close $channel
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^([a-z0-9_]+) = (-?[0-9.]+)$} $output] {
        dict set figures $name $value
    }
    list $status $figures $errors
}

proc polar {magnitude angle} {
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# With x from -1 at 5.15 GHz to +1 at 5.35 GHz (or the reverse when mirrored),
# S21 is 0.60 - 0.05 x - 0.03 x^2, lowest at x = 1 (0.52), and 0.60 at the centre.
# S11 is 0.20 + 0.05 x and S22 is 0.10 + 0.02 x. S12 is half of S21, to catch a
# swapped column.
proc write_path {folder {sign 1} {rows 21}} {
    file mkdir $folder
    set table {}
    for {set index 0} {$index < $rows} {incr index} {
        set x [expr {$sign * ($index - 10) / 10.0}]
        set s21 [expr {0.60 - 0.05 * $x - 0.03 * $x * $x}]
        lappend table [list [expr {5.15e9 + $index * 10e6}] \
            {*}[polar [expr {0.20 + 0.05 * $x}] [expr {0.5 + $x}]] \
            {*}[polar $s21 [expr {-1.0 - 2.0 * $x}]] \
            {*}[polar [expr {0.5 * $s21}] [expr {-1.0 - 2.0 * $x}]] \
            {*}[polar [expr {0.10 + 0.02 * $x}] 0.3]]
    }
    write_table [file join $folder mode_path_sp.dat] \
        {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2} $table
    return $folder
}

proc rounded {figures} {
    dict map {name value} $figures {format %.3f $value}
}

puts "writing synthetic bypass path two-ports"
set expected [dict create \
    path_s21_min_db [format %.3f [expr {20.0 * log10(0.52)}]] \
    path_s21_db [format %.3f [expr {20.0 * log10(0.60)}]] \
    path_s11_max_db [format %.3f [expr {20.0 * log10(0.25)}]] \
    path_s22_max_db [format %.3f [expr {20.0 * log10(0.12)}]]]

test mode-path-figures "path figures of a known two-port, worst at 5.35 GHz" -body {
    lassign [run_post [write_path [file join $scratch path]]] status figures
    list $status [rounded $figures]
} -result [list 0 $expected]

test mode-path-mirrored "path figures with the worst rows at 5.15 GHz" -body {
    lassign [run_post [write_path [file join $scratch mirrored] -1]] status figures
    list $status [rounded $figures]
} -result [list 0 $expected]

puts "testing missing, short and garbled path data"

test mode-path-missing "a folder without the sweep fails and prints nothing" -body {
    file mkdir [file join $scratch empty]
    lassign [run_post [file join $scratch empty]] status figures errors
    list $status [dict size $figures] [string match "*mode_path_sp.dat*" $errors]
} -result {1 0 1}

test mode-path-short "a sweep that stops early fails" -body {
    lassign [run_post [write_path [file join $scratch short] 1 15]] status figures errors
    list $status [dict size $figures] [string match "*holds 15 rows*" $errors]
} -result {1 0 1}

test mode-path-garbled "a garbled number fails" -body {
    set folder [write_path [file join $scratch garbled]]
    set path [file join $folder mode_path_sp.dat]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {5\.25000000e\+09} $text {5.25000000e+0x}]
    close $channel
    lassign [run_post $folder] status figures
    list $status [dict size $figures]
} -result {1 0}

test mode-path-no-column "a sweep without S21 fails" -body {
    set folder [file join $scratch no-column]
    file mkdir $folder
    set rows {}
    for {set index 0} {$index <= 20} {incr index} {
        lappend rows [list [expr {5.15e9 + $index * 10e6}] 0.1 0.0]
    }
    write_table [file join $folder mode_path_sp.dat] {frequency S_1_1 S_1_1} $rows
    lassign [run_post $folder] status figures errors
    list $status [dict size $figures] [string match "*no column S_2_1*" $errors]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
