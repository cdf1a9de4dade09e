# Isolbox check tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts isolbox_check.tcl]

set channel [open [file join $root tests cases isolbox lna_mode.cir]]
set drawn [read $channel]
close $channel

puts "testing the isolbox as the kit's deck writes it"
test isolbox-read {the drawn isolbox is read with its nets and size} -body {
    isolbox::devices $drawn
} -result [list [list {D$69} R2|mid {\$42} C2|R2|vss 900 120]]

test isolbox-match {the drawn isolbox matches the schematic's} -body {
    isolbox::differences [isolbox::devices $drawn] 30
} -result {}

puts "testing isolboxes that differ from the schematic's"
test isolbox-none {a layout without an isolbox is refused} -body {
    isolbox::differences [isolbox::devices [regsub -line {^D.*$} $drawn ""]] 30
} -result {{0 isolbox devices, the schematic has 1}}

test isolbox-two {two isolboxes are refused} -body {
    set line [lindex [regexp -inline -line {^D.*$} $drawn] 0]
    isolbox::differences [isolbox::devices "$drawn\n[string map {D\$69 D\$70} $line]\n"] 30
} -result {{2 isolbox devices, the schematic has 1}}

test isolbox-size {a 20 um isolbox is refused} -body {
    isolbox::differences [isolbox::devices [string map {a=900p a=400p p=120u p=80u} $drawn]] 30
} -match glob -result {{D$69 is 400 um2 and 80 um around*}}

test isolbox-well {a p-well off mid is refused} -body {
    isolbox::differences [isolbox::devices [string map {{D$69 R2|mid} {D$69 R2|na}} $drawn]] 30
} -result {{D$69 has its isolated p-well on R2|na, not on mid}}

test isolbox-bulk {a bulk off vss is refused} -body {
    isolbox::differences [isolbox::devices [string map {{\$42 C2|R2|vss} {\$42 C2|R2|vcc}} $drawn]] 30
} -result {{D$69 has its bulk on C2|R2|vcc, not on vss}}

puts "testing a garbled isolbox line"
test isolbox-garbled {an isolbox line without its area is refused} -body {
    isolbox::devices [string map {a=900p a=} $drawn]
} -returnCodes error -match glob -result {unread isolbox line: *}

cleanupTests
